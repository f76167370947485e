// SHIM model on a code sequence

`timescale 1ns / 1ps

// Code k of +codes=FILE goes on the bus at k us and is registered at k + 0.5 us. The output
// just before the bus changes again is written with its code to +out=FILE.
module shim_model_tb;

    logic       clk = 0;
    logic       rst_n = 0;
    logic [7:0] code = '0;
    real        vout;

    shim_dac_model dut (.clk(clk), .rst_n(rst_n), .code(code), .vout(vout));

    always #500 clk = ~clk;

    initial begin
        string codes_path, out_path;
        int codes_fd, out_fd, value, count;

        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "shim_model_tb: give +codes=FILE");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "shim_model_tb: give +out=FILE");
        codes_fd = $fopen(codes_path, "r");
        if (codes_fd == 0) $fatal(1, "shim_model_tb: cannot open %s", codes_path);
        out_fd = $fopen(out_path, "w");
        if (out_fd == 0) $fatal(1, "shim_model_tb: cannot write %s", out_path);
        $fdisplay(out_fd, "code vout");

        // release reset before the first edge
        #200 rst_n = 1;
        #800;

        // apply each code for one period
        count = 0;
        while ($fscanf(codes_fd, "%d\n", value) == 1) begin
            if (value < 0 || value > 255) $fatal(1, "shim_model_tb: code %0d is out of range", value);
            code = value[7:0];
            #999;
            $fdisplay(out_fd, "%0d %.9e", value, vout);
            #1;
            count++;
        end
        if (!$feof(codes_fd)) $fatal(1, "shim_model_tb: %s holds a line that is not a code", codes_path);
        if (count == 0) $fatal(1, "shim_model_tb: %s holds no code", codes_path);
        $fclose(out_fd);
        $display("shim_model_tb: %0d codes", count);
        $finish;
    end

endmodule
