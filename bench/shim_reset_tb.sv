// SHIM logic reset testbench

`timescale 1ns / 1ps

// Every input starts unknown. Reset is asserted with the clock and code still unknown, and
// from then on every output bit is checked each nanosecond: through reset, and through the
// first updates after it with a running clock and a known code.
module shim_reset_tb;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [7:0]  code = 'x;
    logic [14:0] therm;
    logic [3:0]  bin;
    logic [18:0] outputs;
    real         model_vout;

    logic [18:0] unknown_bits = '0;
    bit          model_unknown = 0;
    bit          checking = 0;

    shim_logic decoder (.clk(clk), .rst_n(rst_n), .code(code), .therm(therm), .bin(bin));
    shim_dac_model model (.clk(clk), .rst_n(rst_n), .code(code), .vout(model_vout));

    assign outputs = {therm, bin};

    // collect every output bit that is ever unknown once checking starts
    always #1 if (checking) begin
        for (int k = 0; k < 19; k++) if ($isunknown(outputs[k])) unknown_bits[k] = 1;
        if (model_vout != model_vout) model_unknown = 1;
    end

    initial begin
        int count;

        // assert reset with every other input unknown
        #50 rst_n = 0;
        #1 checking = 1;
        #200;

        // clock with the code still unknown, reset held
        repeat (4) begin
            #250 clk = 0;
            #250 clk = 1;
        end
        clk = 0;

        // release reset and update with a known code
        code = 8'h5a;
        #200 rst_n = 1;
        repeat (4) begin
            #500 clk = 1;
            #500 clk = 0;
        end

        count = model_unknown;
        for (int k = 0; k < 19; k++) count += unknown_bits[k];
        $display("shim_reset_tb: unknown outputs %0d (selects %b, model output %0d)", count, unknown_bits, model_unknown);
        $finish;
    end

endmodule
