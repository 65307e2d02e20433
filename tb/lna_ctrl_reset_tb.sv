//------------------------------------------------------------------------------
// lna_ctrl_reset_tb.sv  Reset values and unknown outputs of lna_ctrl
//------------------------------------------------------------------------------
`timescale 1ns / 1ps

module lna_ctrl_reset_tb;

    localparam real PERIOD_NS     = 31.25;
    localparam int  UNKNOWN_STEPS = 4;
    localparam int  KNOWN_STEPS   = 4;
    localparam int  RELEASED      = 8;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       rx_en;
    logic       lp;
    logic [4:0] trim;
    logic [4:0] trim_lp;
    logic       en;
    logic       lp_mode;
    logic [4:0] code;
    logic       ready;

    lna_ctrl dut (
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
    // Checks
    //--------------------------------------------------------------------------
    int checks          = 0;
    int failures        = 0;
    int unknown_outputs = 0;

    task automatic sample(input string phase);
        logic [7:0] outputs;
        outputs = {en, lp_mode, code, ready};
        for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
            if ($isunknown(outputs[bit_index]))
                unknown_outputs++;
        checks++;
        if (outputs !== 8'd0) begin
            failures++;
            $error("%.2f ns, %s: en %b, lp_mode %b, code %b, ready %b where all must be 0",
                   $realtime, phase, en, lp_mode, code, ready);
        end
    endtask

    //--------------------------------------------------------------------------
    // Run
    //--------------------------------------------------------------------------
    initial begin
        rst_n = 1'b0;
        rx_en   = 1'bx;
        lp      = 1'bx;
        trim    = 5'bx;
        trim_lp = 5'bx;

        #1 sample("reset, before any clock edge");
        repeat (UNKNOWN_STEPS) begin
            @(negedge clk);
            sample("reset, unknown inputs");
        end

        // inputs that would enable in low-power mode, with reset still low
        rx_en   = 1'b1;
        lp      = 1'b1;
        trim    = 5'b10101;
        trim_lp = 5'b01011;
        repeat (KNOWN_STEPS) begin
            @(negedge clk);
            sample("reset, known inputs");
        end

        // released on a falling edge, with rx_en already low and lp left high
        rx_en = 1'b0;
        @(negedge clk);
        sample("reset, rx_en low");
        rst_n = 1'b1;
        repeat (RELEASED) begin
            @(negedge clk);
            sample("released, rx_en low");
        end

        $display("checks = %0d failures = %0d unknown_outputs = %0d", checks, failures,
                 unknown_outputs);
        $finish;
    end

endmodule
