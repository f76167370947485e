// SHIM select logic

`timescale 1ns / 1ps

module shim_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [7:0]  code,
    output logic [14:0] therm,
    output logic [3:0]  bin
);

    logic [14:0] therm_next;

    // Decode the upper nibble
    for (genvar i = 0; i < 15; i++) begin : decode
        assign therm_next[i] = code[7:4] > 4'(i);
    end

    // Register every select on one edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= therm_next;
            bin   <= code[3:0];
        end
    end

endmodule
