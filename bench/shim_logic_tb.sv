// SHIM logic search testbench

`timescale 1ns / 1ps

// The decoder and update register drive the analog model through a search-shaped code
// sequence on a 1 MHz clock. After every update the registered selects are checked against a
// reference decode, and the model's settled output against the way the code moved.
module shim_logic_tb;

    localparam real STEP_THRESHOLD_LSB = 0.1;

    logic        clk = 0;
    logic        rst_n = 0;
    logic [7:0]  code = '0;
    logic [14:0] therm;
    logic [3:0]  bin;
    real         vout;

    int sequence_codes[$];
    int checks = 0;
    int failures = 0;

    shim_logic decoder (.clk(clk), .rst_n(rst_n), .code(code), .therm(therm), .bin(bin));
    shim_analog_model analog (.therm(therm), .bin(bin), .vout(vout));

    always #500 clk = ~clk;

    // coarse steps, a bisection onto mid-scale, then single codes across the mid-scale carry
    // with holds and reversals, and every lower carry up and down
    task automatic build_sequence();
        int search[] = '{0, 255, 128, 64, 96, 112, 120, 124, 126, 127, 128, 129, 129, 128, 127, 127,
                         126, 127, 128, 130, 129, 128, 127, 128, 128, 131, 127, 124, 132};
        foreach (search[k]) sequence_codes.push_back(search[k]);
        for (int carry = 16; carry < 256; carry += 16) begin
            sequence_codes.push_back(carry - 1);
            sequence_codes.push_back(carry);
            sequence_codes.push_back(carry - 1);
            sequence_codes.push_back(carry);
        end
        sequence_codes.push_back(0);
    endtask

    function automatic int ones(logic [14:0] value);
        int count = 0;
        for (int k = 0; k < 15; k++) count += value[k];
        return count;
    endfunction

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    task automatic fail(string message);
        failures++;
        $display("FAIL at %0.0f ns: %s", $realtime, message);
    endtask

    initial begin
        real settled[$];
        real lsb, move;
        int change;

        build_sequence();

        // release reset between clock edges
        #200 rst_n = 1;
        #800;

        // apply each code for one period and read the settled output before the next
        foreach (sequence_codes[k]) begin
            code = 8'(sequence_codes[k]);
            #999;

            // reference decode: a run of code / 16 ones from the first thermometer select
            checks++;
            if ($isunknown(therm) || $isunknown(bin)) fail($sformatf("code %0d: unknown select", sequence_codes[k]));
            else if (ones(therm) != sequence_codes[k] / 16 || (therm & (therm + 15'd1)) != 0)
                fail($sformatf("code %0d: thermometer selects %b", sequence_codes[k], therm));
            else if (bin != sequence_codes[k] % 16)
                fail($sformatf("code %0d: binary selects %b", sequence_codes[k], bin));

            settled.push_back(vout);
            #1;
        end

        // LSB from the first visits of codes 0 and 255, which open the sequence
        lsb = (settled[1] - settled[0]) / 255.0;
        checks++;
        if (!(lsb > 0.0)) fail($sformatf("LSB %g V is not positive", lsb));
        else begin

            // each step must move at least 0.1 LSB the way the code moved, or under it on a hold
            for (int k = 1; k < sequence_codes.size(); k++) begin
                change = sequence_codes[k] - sequence_codes[k - 1];
                move = (settled[k] - settled[k - 1]) / lsb;
                checks++;
                if ((change > 0 && move < STEP_THRESHOLD_LSB) || (change < 0 && move > -STEP_THRESHOLD_LSB)
                        || (change == 0 && magnitude(move) >= STEP_THRESHOLD_LSB))
                    fail($sformatf("step %0d -> %0d moved %.3f LSB", sequence_codes[k - 1], sequence_codes[k], move));
            end
        end

        $display("shim_logic_tb: %0d updates, %0d checks, %0d failures", sequence_codes.size(), checks, failures);
        $finish;
    end

endmodule
