// SHIM logic wrapper for d_cosim

`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, because d_cosim
// maps its node lists onto vectors and Verilator would reorder single ports.
module shim_logic_cosim (
    input  logic [9:0]  ins,
    output logic [18:0] outs
);

    shim_logic decoder (
        .clk   (ins[8]),
        .rst_n (ins[9]),
        .code  (ins[7:0]),
        .therm (outs[18:4]),
        .bin   (outs[3:0])
    );

endmodule
