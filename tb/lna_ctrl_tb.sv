//------------------------------------------------------------------------------
// lna_ctrl_tb.sv  Self-checking testbench for lna_ctrl
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module lna_ctrl_tb;

    localparam int  READY_CYCLES   = 56;
    localparam real PERIOD_NS      = 31.25;
    localparam int  RANDOM_CYCLES  = 20000;
    localparam int  DIRECTED_LIMIT = 5000;
    localparam int  RELEASES       = 400;
    localparam int  RELEASE_LIMIT  = 3 * READY_CYCLES;
    localparam int  PERIOD_PS      = 31250;
    localparam int  EDGE_PS        = 50;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       rx_en = 1'b0;
    logic [4:0] trim  = 5'd0;
    logic       en;
    logic [4:0] code;
    logic       ready;

    int unsigned seed   = 1;
    int          cycles = RANDOM_CYCLES;

    lna_ctrl #(.READY_CYCLES(READY_CYCLES)) dut (
        .clk   (clk),
        .rst_n (rst_n),
        .rx_en (rx_en),
        .trim  (trim),
        .en    (en),
        .code  (code),
        .ready (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------
    logic       model_en    = 1'b0;
    logic       model_ready = 1'b0;
    logic [4:0] model_code  = 5'd0;
    logic [1:0] model_sync  = 2'b00;
    int         enabled     = 0;
    logic       dropped     = 1'b0;

    // coverage of the cases below
    int ready_rises    = 0;
    int short_enables  = 0;
    int drops_before   = 0;
    int drops_at_ready = 0;
    int count_resets   = 0;
    int held_codes     = 0;
    int reloads        = 0;

    // enabled counts the edges since en rose
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (model_en && !model_ready)
                count_resets++;
            model_sync  = 2'b00;
            model_en    = 1'b0;
            model_code  = 5'd0;
            model_ready = 1'b0;
            enabled     = 0;
            dropped     = 1'b0;
        end else if (!model_sync[1]) begin
            model_sync  = {model_sync[0], 1'b1};
        end else if (!rx_en) begin
            if (model_en && !model_ready)
                short_enables++;
            if (model_en && enabled == READY_CYCLES - 1)
                drops_before++;
            if (model_en && enabled == READY_CYCLES)
                drops_at_ready++;
            dropped     = model_en;
            model_en    = 1'b0;
            model_ready = 1'b0;
            enabled     = 0;
        end else if (!model_en) begin
            if (dropped && trim != model_code)
                reloads++;
            model_en    = 1'b1;
            model_code  = trim;
            enabled     = 0;
            dropped     = 1'b0;
        end else begin
            if (trim != model_code)
                held_codes++;
            enabled++;
            if (enabled == READY_CYCLES)
                ready_rises++;
            model_ready = (enabled >= READY_CYCLES);
        end
    end

    //--------------------------------------------------------------------------
    // Checks
    //--------------------------------------------------------------------------
    int checks   = 0;
    int failures = 0;
    int cycle    = 0;

    task automatic check(input string name, input logic [4:0] actual, input logic [4:0] expected);
        checks++;
        if (actual !== expected) begin
            failures++;
            $error("%.2f ns, cycle %0d: %s is %b, model has %b", $realtime, cycle, name,
                   actual, expected);
        end
    endtask

    task automatic compare();
        check("en",    {4'd0, en},    {4'd0, model_en});
        check("code",  code,          model_code);
        check("ready", {4'd0, ready}, {4'd0, model_ready});
    endtask

    task automatic covered(input string name, input int count);
        checks++;
        if (count == 0) begin
            failures++;
            $error("the stimulus never reached this case: %s", name);
        end
    endtask

    // Outputs move only on a rising edge or on reset, so the falling edge,
    // where the stimulus also changes, is a safe place to compare.
    always @(negedge clk) compare();

    always @(negedge rst_n) #1 compare();

    // The stored code is trim as the edge that raises en samples it, and code
    // must hold it until en falls. Outputs are read a quarter cycle after the edge.
    int         unstored_codes = 0;
    logic       seen_en        = 1'b0;
    logic [4:0] stored_code    = 5'd0;

    always @(posedge clk) begin
        logic [4:0] sampled;
        sampled = trim;
        #(PERIOD_NS / 4);
        if (en === 1'b1 && seen_en !== 1'b1)
            stored_code = sampled;
        if (en === 1'b1)
            checks++;
        if (en === 1'b1 && code !== stored_code) begin
            unstored_codes++;
            $error("%.2f ns: en is high with code %b, stored code %b", $realtime, code,
                   stored_code);
        end
        seen_en = en;
    end

    // cycle limit
    localparam int CYCLE_LIMIT = DIRECTED_LIMIT + RELEASES * RELEASE_LIMIT;

    always @(posedge clk) begin
        cycle++;
        if (cycle > cycles + CYCLE_LIMIT)
            $fatal(1, "the bench ran past %0d cycles without finishing", cycles + CYCLE_LIMIT);
    end

    //--------------------------------------------------------------------------
    // Stimulus
    //--------------------------------------------------------------------------
    // inputs change on the falling edge, half a cycle from the sampling edge
    task automatic drive(input logic enable, input logic [4:0] value, input int count = 1);
        repeat (count) begin
            @(negedge clk);
            rx_en = enable;
            trim  = value;
        end
    endtask

    // Reset is asserted a quarter cycle after a falling edge, away from both
    // clock edges, and released on a falling edge.
    task automatic reset(input int count);
        @(negedge clk);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        repeat (count) @(negedge clk);
        rst_n = 1'b1;
    endtask

    task automatic pulse(input int length, input logic [4:0] value);
        drive(1'b1, value);
        drive(1'b1, ~value, length - 1);
        drive(1'b0, value, 2);
    endtask

    // directed sequences
    task automatic directed();

        // full wake-up
        reset(3);
        drive(1'b0, 5'd0, 2);
        drive(1'b1, 5'd19, READY_CYCLES + 10);
        drive(1'b0, 5'd0, 3);

        // reset in the middle of a count, with rx_en held high through it
        drive(1'b1, 5'd7, 20);
        reset(2);
        drive(1'b1, 5'd7, READY_CYCLES + 5);
        drive(1'b0, 5'd7, 2);

        // reset a cycle before ready and while ready is high
        drive(1'b1, 5'd9, READY_CYCLES - 1);
        reset(1);
        drive(1'b0, 5'd9, 2);
        drive(1'b1, 5'd10, READY_CYCLES + 3);
        reset(1);
        drive(1'b0, 5'd10, 2);

        // pulses shorter than READY_CYCLES
        pulse(1, 5'd1);
        pulse(2, 5'd2);
        pulse(3, 5'd3);
        pulse(10, 5'd4);
        pulse(READY_CYCLES - 1, 5'd5);

        // rx_en drops the edge ready would rise, then the edge after it rose
        pulse(READY_CYCLES, 5'd6);
        pulse(READY_CYCLES + 1, 5'd8);

        // back to back with different trim values, one low cycle apart
        drive(1'b1, 5'd21, READY_CYCLES + 4);
        drive(1'b0, 5'd12);
        drive(1'b1, 5'd12, READY_CYCLES + 4);
        drive(1'b0, 5'd30);
        drive(1'b1, 5'd30, 4);
        drive(1'b0, 5'd31);
        drive(1'b1, 5'd0, READY_CYCLES + 2);
        drive(1'b0, 5'd0, 2);

        // trim moving every cycle while enabled must leave code alone
        drive(1'b1, 5'd17);
        for (int step = 0; step < 2 * READY_CYCLES; step++)
            drive(1'b1, 5'(step));
        drive(1'b0, 5'd0, 2);

        // every trim value
        for (int value = 0; value < 32; value++)
            pulse(2, 5'(value));

    endtask

    // Reset is released at a seeded phase after a rising edge, half the time
    // within EDGE_PS of an edge, with rx_en either high through the release or
    // rising up to four cycles after it. Exact coincidence with an edge is left
    // out, because the model cannot tell which edge sees the release.
    // These releases are a sequencing check. They compare the release on the
    // second edge, and what follows it, with the model, and a bypassed
    // synchroniser fails them only through that latency. The hazard that the
    // synchroniser removes, a release that leaves en set without the stored
    // code, cannot occur in zero-delay Icarus, where en and code share one reset
    // and leave it on the same edge. The evidence for the synchroniser is the
    // flow's recovery and removal slack.
    int releases      = 0;
    int releases_high = 0;
    int releases_low  = 0;
    int near_edges    = 0;

    task automatic release_at_phase(input logic enable);
        int         phase;
        int         delay;
        logic [4:0] value;
        value = 5'($urandom);
        delay = $urandom % 5;

        drive(1'b0, value);
        #(PERIOD_NS / 4) rst_n = 1'b0;
        drive(enable, value, 2);

        if ($urandom % 2) begin
            phase = 1 + $urandom % EDGE_PS;
            if ($urandom % 2)
                phase = PERIOD_PS - phase;
            near_edges++;
        end else begin
            phase = 1 + $urandom % (PERIOD_PS - 1);
        end
        @(posedge clk);
        #(phase * 1ps) rst_n = 1'b1;
        releases++;
        if (enable)
            releases_high++;
        else
            releases_low++;

        if (!enable)
            drive(1'b0, value, delay);
        drive(1'b1, value);
        repeat (READY_CYCLES + 4)
            drive(1'b1, 5'($urandom));
        drive(1'b0, 5'($urandom), 2);
    endtask

    task automatic release_run(input int count);
        for (int index = 0; index < count; index++)
            release_at_phase(index % 2 == 1);
    endtask

    // random enables of mixed length, with trim noise and rare resets
    task automatic random_run(input int count);
        int start;
        int length;
        start = cycle;
        while (cycle - start < count) begin
            case ($urandom % 4)
                0:       length = 1 + $urandom % (READY_CYCLES - 1);
                1:       length = READY_CYCLES - 3 + $urandom % 7;
                default: length = READY_CYCLES + $urandom % (2 * READY_CYCLES);
            endcase
            for (int step = 0; step < length; step++) begin
                if ($urandom % 512 == 0)
                    reset(1 + $urandom % 3);
                drive(1'b1, ($urandom % 2) ? 5'($urandom) : trim);
            end
            drive(1'b0, 5'($urandom), 1 + (($urandom % 4 == 0) ? $urandom % 8 : 0));
        end
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    initial begin
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("cycles=%d", cycles));
        $display("seed %0d, %0d random cycles", seed, cycles);
        void'($urandom(seed));

        directed();
        random_run(cycles);
        release_run(RELEASES);
        drive(1'b0, 5'd0, 2);

        $display("ready rises %0d, enables ended early %0d, ended the edge ready was due %0d",
                 ready_rises, short_enables, drops_before);
        $display("ended the edge after ready rose %0d, resets in a count %0d",
                 drops_at_ready, count_resets);
        $display("trim moves while enabled %0d, enables one cycle after another %0d",
                 held_codes, reloads);
        $display("reset releases %0d (rx_en high %0d, low %0d, near an edge %0d)",
                 releases, releases_high, releases_low, near_edges);
        $display("en high without the stored code %0d", unstored_codes);
        covered("ready rises",                    ready_rises);
        covered("rx_en low before ready",          short_enables);
        covered("rx_en low the edge ready is due", drops_before);
        covered("rx_en low the edge after ready",  drops_at_ready);
        covered("reset during a count",            count_resets);
        covered("trim moving while enabled",       held_codes);
        covered("enable one cycle after another",  reloads);
        covered("reset released with rx_en high",  releases_high);
        covered("reset released with rx_en low",   releases_low);
        covered("reset released near an edge",     near_edges);

        failures += unstored_codes;
        $display("checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
