//------------------------------------------------------------------------------
// lna_ctrl_tb.sv  Self-checking testbench for lna_ctrl
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module lna_ctrl_tb;

    parameter  int  READY_CYCLES   = 56;
    parameter  int  MODE_CYCLES    = 32;
    localparam real PERIOD_NS      = 31.25;
    localparam int  RANDOM_CYCLES  = 20000;
    localparam int  DIRECTED_LIMIT = 5000;
    localparam int  RELEASES       = 400;
    localparam int  RELEASE_LIMIT  = 3 * READY_CYCLES;
    localparam int  PERIOD_PS      = 31250;
    localparam int  EDGE_PS        = 50;

    logic       clk     = 1'b0;
    logic       rst_n   = 1'b0;
    logic       rx_en   = 1'b0;
    logic       lp      = 1'b0;
    logic [4:0] trim    = 5'd0;
    logic [4:0] trim_lp = 5'd0;
    logic       en;
    logic       lp_mode;
    logic [4:0] code;
    logic       ready;

    int unsigned seed   = 1;
    int          cycles = RANDOM_CYCLES;

    lna_ctrl #(
        .READY_CYCLES (READY_CYCLES),
        .MODE_CYCLES  (MODE_CYCLES)
    ) dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .rx_en   (rx_en),
        .lp      (lp),
        .trim    (trim),
        .trim_lp (trim_lp),
        .en      (en),
        .lp_mode (lp_mode),
        .code    (code),
        .ready   (ready)
    );

    always #(PERIOD_NS / 2) clk = ~clk;

    //--------------------------------------------------------------------------
    // Reference model
    //--------------------------------------------------------------------------
    logic       model_en    = 1'b0;
    logic       model_lp    = 1'b0;
    logic       model_ready = 1'b0;
    logic [4:0] model_code  = 5'd0;
    logic [1:0] model_sync  = 2'b00;
    int         enabled     = 0;
    int         limit       = READY_CYCLES;
    logic       changed     = 1'b0;
    logic       dropped     = 1'b0;

    // coverage of the cases below
    int ready_rises       = 0;
    int mode_ready_rises  = 0;
    int short_enables     = 0;
    int drops_before      = 0;
    int drops_at_ready    = 0;
    int drops_low_power   = 0;
    int count_resets      = 0;
    int held_codes        = 0;
    int held_codes_lp     = 0;
    int reloads           = 0;
    int requests_full     = 0;
    int requests_low      = 0;
    int idle_lp_high      = 0;
    int changes_to_low    = 0;
    int changes_to_full   = 0;
    int changes_new_code  = 0;
    int changes_first     = 0;
    int changes_before    = 0;
    int changes_due       = 0;
    int changes_at_ready  = 0;
    int changes_after     = 0;
    int changes_in_change = 0;

    function automatic logic [4:0] selected();
        return lp ? trim_lp : trim;
    endfunction

    // enabled counts the edges since en rose or the mode last changed
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            if (model_en && !model_ready)
                count_resets++;
            model_sync  = 2'b00;
            model_en    = 1'b0;
            model_lp    = 1'b0;
            model_code  = 5'd0;
            model_ready = 1'b0;
            enabled     = 0;
            limit       = READY_CYCLES;
            changed     = 1'b0;
            dropped     = 1'b0;
        end else if (!model_sync[1]) begin
            model_sync  = {model_sync[0], 1'b1};
        end else if (!rx_en) begin
            if (model_en && !model_ready)
                short_enables++;
            if (model_en && enabled == limit - 1)
                drops_before++;
            if (model_en && enabled == limit)
                drops_at_ready++;
            if (model_lp)
                drops_low_power++;
            if (lp)
                idle_lp_high++;
            dropped     = model_en;
            model_en    = 1'b0;
            model_lp    = 1'b0;
            model_ready = 1'b0;
            enabled     = 0;
        end else if (!model_en) begin
            if (dropped && selected() != model_code)
                reloads++;
            if (lp)
                requests_low++;
            else
                requests_full++;
            model_en    = 1'b1;
            model_lp    = lp;
            model_code  = selected();
            enabled     = 0;
            limit       = READY_CYCLES;
            changed     = 1'b0;
            dropped     = 1'b0;
        end else if (lp != model_lp) begin
            if (lp)
                changes_to_low++;
            else
                changes_to_full++;
            if (selected() != model_code)
                changes_new_code++;
            if (enabled == 0)
                changes_first++;
            if (enabled < limit - 1)
                changes_before++;
            if (enabled == limit - 1)
                changes_due++;
            if (enabled == limit)
                changes_at_ready++;
            if (enabled > limit)
                changes_after++;
            if (changed && !model_ready)
                changes_in_change++;
            model_lp    = lp;
            model_code  = selected();
            model_ready = 1'b0;
            enabled     = 0;
            limit       = MODE_CYCLES;
            changed     = 1'b1;
        end else begin
            if (!lp && trim != model_code)
                held_codes++;
            if (lp && trim_lp != model_code)
                held_codes_lp++;
            enabled++;
            if (enabled == limit)
                ready_rises++;
            if (enabled == limit && changed)
                mode_ready_rises++;
            model_ready = (enabled >= limit);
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
        check("en",      {4'd0, en},      {4'd0, model_en});
        check("lp_mode", {4'd0, lp_mode}, {4'd0, model_lp});
        check("code",    code,            model_code);
        check("ready",   {4'd0, ready},   {4'd0, model_ready});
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

    // The stored code is trim, or trim_lp in low-power mode, as sampled by the
    // edge that raises en or changes lp_mode, and code must hold it until en
    // falls or the mode changes again. lp_mode must be low whenever en is.
    // Outputs are read a quarter cycle after the edge.
    int         unstored_codes = 0;
    int         idle_modes     = 0;
    logic       seen_en        = 1'b0;
    logic       seen_lp        = 1'b0;
    logic [4:0] stored_code    = 5'd0;

    always @(posedge clk) begin
        logic [4:0] sampled;
        logic [4:0] sampled_lp;
        sampled    = trim;
        sampled_lp = trim_lp;
        #(PERIOD_NS / 4);
        if (en === 1'b1 && (seen_en !== 1'b1 || lp_mode !== seen_lp))
            stored_code = lp_mode ? sampled_lp : sampled;
        checks++;
        if (en === 1'b1 && code !== stored_code) begin
            unstored_codes++;
            $error("%.2f ns: en is high with code %b, stored code %b", $realtime, code,
                   stored_code);
        end
        if (en !== 1'b1 && lp_mode !== 1'b0) begin
            idle_modes++;
            $error("%.2f ns: en is %b with lp_mode %b", $realtime, en, lp_mode);
        end
        seen_en = en;
        seen_lp = lp_mode;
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
    task automatic drive_lp(input logic enable, input logic low_power, input logic [4:0] value,
                            input logic [4:0] value_lp, input int count = 1);
        repeat (count) begin
            @(negedge clk);
            rx_en   = enable;
            lp      = low_power;
            trim    = value;
            trim_lp = value_lp;
        end
    endtask

    // lp and trim_lp held
    task automatic drive(input logic enable, input logic [4:0] value, input int count = 1);
        drive_lp(enable, lp, value, trim_lp, count);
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

        // low-power request, to full mode after ready and back before it
        drive_lp(1'b0, 1'b1, 5'd3, 5'd24, 2);
        drive_lp(1'b1, 1'b1, 5'd3, 5'd24, READY_CYCLES + 4);
        drive_lp(1'b1, 1'b0, 5'd3, 5'd24, 10);
        drive_lp(1'b1, 1'b1, 5'd3, 5'd24, MODE_CYCLES + 4);

        // lp high through power-down
        drive_lp(1'b0, 1'b1, 5'd3, 5'd24, 4);

        // mode changes the edge ready is due, then the edge after it rose
        drive_lp(1'b1, 1'b0, 5'd14, 5'd2, READY_CYCLES);
        drive_lp(1'b1, 1'b1, 5'd14, 5'd2, MODE_CYCLES + 1);
        drive_lp(1'b1, 1'b0, 5'd14, 5'd2, MODE_CYCLES + 2);
        drive_lp(1'b0, 1'b0, 5'd14, 5'd2, 2);

        // mode change the edge after a request
        drive_lp(1'b1, 1'b0, 5'd8, 5'd16);
        drive_lp(1'b1, 1'b1, 5'd8, 5'd16, MODE_CYCLES + 2);
        drive_lp(1'b0, 1'b1, 5'd8, 5'd16, 2);

        // lp toggling every cycle, so code follows it and ready stays low
        drive_lp(1'b1, 1'b0, 5'd5, 5'd26);
        for (int step = 0; step < 20; step++)
            drive_lp(1'b1, step % 2 == 0, 5'd5, 5'd26);
        drive_lp(1'b0, 1'b0, 5'd5, 5'd26, 2);

        // rx_en and lp falling on one edge, then lp rising as rx_en falls
        drive_lp(1'b1, 1'b1, 5'd9, 5'd20, 10);
        drive_lp(1'b0, 1'b0, 5'd9, 5'd20);
        drive_lp(1'b1, 1'b0, 5'd9, 5'd20, 10);
        drive_lp(1'b0, 1'b1, 5'd9, 5'd20, 2);

        // both codes moving every cycle in low-power mode must leave code alone
        drive_lp(1'b1, 1'b1, 5'd0, 5'd11);
        for (int step = 0; step < 2 * READY_CYCLES; step++)
            drive_lp(1'b1, 1'b1, 5'(step), ~5'(step));
        drive_lp(1'b0, 1'b0, 5'd0, 5'd0, 2);

        // every trim_lp value
        for (int value = 0; value < 32; value++) begin
            drive_lp(1'b1, 1'b1, ~5'(value), 5'(value));
            drive_lp(1'b1, 1'b1, 5'(value), ~5'(value));
            drive_lp(1'b0, 1'b0, 5'(value), ~5'(value), 2);
        end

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

        drive_lp(1'b0, $urandom % 2, value, 5'($urandom));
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

    // Cycles from a request or mode change to the next mode change: before
    // ready, within two edges of it, well after it, or none.
    function automatic int mode_gap(input int ready_after);
        case ($urandom % 5)
            0:       return 1 + $urandom % (ready_after - 1);
            1:       return ready_after - 1 + $urandom % 4;
            2:       return ready_after + 2 + $urandom % (2 * ready_after);
            default: return 1 << 30;
        endcase
    endfunction

    // random enables of mixed length in either mode, with mode changes, trim
    // and trim_lp noise and rare resets
    task automatic random_run(input int count);
        int   start;
        int   length;
        int   gap;
        int   since;
        logic low_power;
        start = cycle;
        while (cycle - start < count) begin
            case ($urandom % 4)
                0:       length = 1 + $urandom % (READY_CYCLES - 1);
                1:       length = READY_CYCLES - 3 + $urandom % 7;
                default: length = READY_CYCLES + $urandom % (2 * READY_CYCLES);
            endcase
            low_power = $urandom % 2;
            gap       = mode_gap(READY_CYCLES);
            since     = 0;
            for (int step = 0; step < length; step++) begin
                if ($urandom % 512 == 0)
                    reset(1 + $urandom % 3);
                if (since == gap) begin
                    low_power = !low_power;
                    gap       = mode_gap(MODE_CYCLES);
                    since     = 0;
                end
                drive_lp(1'b1, low_power, ($urandom % 2) ? 5'($urandom) : trim,
                         ($urandom % 2) ? 5'($urandom) : trim_lp);
                since++;
            end
            repeat (1 + (($urandom % 4 == 0) ? $urandom % 8 : 0))
                drive_lp(1'b0, $urandom % 2, 5'($urandom), 5'($urandom));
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
        $display("trim moves while enabled %0d, trim_lp moves while enabled %0d",
                 held_codes, held_codes_lp);
        $display("enables one cycle after another %0d", reloads);
        $display("requests in full mode %0d, in low-power mode %0d", requests_full,
                 requests_low);
        $display("mode changes to low power %0d, to full %0d, with a new code %0d",
                 changes_to_low, changes_to_full, changes_new_code);
        $display("mode changes before ready %0d, the edge after a request or change %0d",
                 changes_before, changes_first);
        $display("mode changes the edge ready was due %0d, the edge after ready rose %0d",
                 changes_due, changes_at_ready);
        $display("mode changes later %0d, before the last change's ready %0d",
                 changes_after, changes_in_change);
        $display("ready rises after a mode change %0d, ended in low-power mode %0d",
                 mode_ready_rises, drops_low_power);
        $display("lp high in power-down %0d", idle_lp_high);
        $display("reset releases %0d (rx_en high %0d, low %0d, near an edge %0d)",
                 releases, releases_high, releases_low, near_edges);
        $display("en high without the stored code %0d, lp_mode high without en %0d",
                 unstored_codes, idle_modes);
        covered("ready rises",                           ready_rises);
        covered("rx_en low before ready",                short_enables);
        covered("rx_en low the edge ready is due",       drops_before);
        covered("rx_en low the edge after ready",        drops_at_ready);
        covered("rx_en low in low-power mode",           drops_low_power);
        covered("reset during a count",                  count_resets);
        covered("trim moving while enabled",             held_codes);
        covered("trim_lp moving while enabled",          held_codes_lp);
        covered("enable one cycle after another",        reloads);
        covered("request in full mode",                  requests_full);
        covered("request in low-power mode",             requests_low);
        covered("lp high in power-down",                 idle_lp_high);
        covered("mode change to low power",              changes_to_low);
        covered("mode change to full",                   changes_to_full);
        covered("mode change with a new code",           changes_new_code);
        covered("mode change the edge after en or a change", changes_first);
        covered("mode change before ready",              changes_before);
        covered("mode change the edge ready is due",     changes_due);
        covered("mode change the edge after ready",      changes_at_ready);
        covered("mode change well after ready",          changes_after);
        covered("mode change before the last one's ready", changes_in_change);
        covered("ready after a mode change",             mode_ready_rises);
        covered("reset released with rx_en high",        releases_high);
        covered("reset released with rx_en low",         releases_low);
        covered("reset released near an edge",           near_edges);

        failures += unstored_codes + idle_modes;
        $display("checks = %0d failures = %0d", checks, failures);
        $finish;
    end

endmodule
