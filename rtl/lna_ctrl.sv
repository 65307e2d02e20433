//------------------------------------------------------------------------------
// lna_ctrl.sv  Enable, mode, trim code and ready for the LNA
//------------------------------------------------------------------------------
// rx_en, lp, trim and trim_lp are synchronous to clk, rst_n is not. READY_CYCLES
// at 32 MHz is 1.75 us, over the slowest extracted wake-up into either mode
// (1.32 us, low-power, ss_hot), with lp held from rx_en until ready. MODE_CYCLES
// is 1.0 us, over the slowest change from a settled LNA (0.48 us, into
// low-power, ss_hot).
module lna_ctrl #(
    parameter int READY_CYCLES = 56,
    parameter int MODE_CYCLES  = 32
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rx_en,
    input  logic       lp,
    input  logic [4:0] trim,
    input  logic [4:0] trim_lp,
    output logic       en,
    output logic       lp_mode,
    output logic [4:0] code,
    output logic       ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES > MODE_CYCLES ? READY_CYCLES : MODE_CYCLES);

    logic [COUNT_BITS-1:0] count;
    logic                  mode_change;
    logic [1:0]            reset_sync;
    logic                  reset_n;

    // reset synchroniser
    // rst_n asserts at once and releases on the second rising edge after it
    // rises, so every register leaves reset on the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // enable, mode and code
    // lp_mode is cleared with en to hold the core's mode switches in full
    // mode through power-down.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            en      <= 1'b0;
            lp_mode <= 1'b0;
            code    <= 5'd0;
        end else if (!rx_en) begin
            en      <= 1'b0;
            lp_mode <= 1'b0;
        end else if (!en || lp != lp_mode) begin
            en      <= 1'b1;
            lp_mode <= lp;
            code    <= lp ? trim_lp : trim;
        end
    end

    // ready count
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            count       <= '0;
            mode_change <= 1'b0;
            ready       <= 1'b0;
        end else if (!en || !rx_en) begin
            count       <= '0;
            mode_change <= 1'b0;
            ready       <= 1'b0;
        end else if (lp != lp_mode) begin
            count       <= '0;
            mode_change <= 1'b1;
            ready       <= 1'b0;
        end else if (!ready) begin
            count <= count + 1'b1;
            if (mode_change)
                ready <= (count == COUNT_BITS'(MODE_CYCLES - 1));
            else
                ready <= (count == COUNT_BITS'(READY_CYCLES - 1));
        end
    end

endmodule
