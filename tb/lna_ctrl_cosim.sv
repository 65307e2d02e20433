//------------------------------------------------------------------------------
// lna_ctrl_cosim.sv  lna_ctrl with packed ports for d_cosim
//------------------------------------------------------------------------------
// ngspice's Icarus shim takes each port as a run of pins, most significant bit
// first, so the benches see one input and one output vector in this order.
`timescale 1ns / 1ps

module lna_ctrl_cosim (
    input  logic [13:0] inputs,    // clk rst_n rx_en trim[4:0] lp trim_lp[4:0]
    output logic [7:0]  outputs    // en code[4:0] ready lp_mode
);

    lna_ctrl control (
        .clk     (inputs[13]),
        .rst_n   (inputs[12]),
        .rx_en   (inputs[11]),
        .trim    (inputs[10:6]),
        .lp      (inputs[5]),
        .trim_lp (inputs[4:0]),
        .en      (outputs[7]),
        .code    (outputs[6:2]),
        .ready   (outputs[1]),
        .lp_mode (outputs[0])
    );

endmodule
