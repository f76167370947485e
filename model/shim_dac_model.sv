// SHIM real-number model

`timescale 1ns / 1ps

// Selects to output voltage
// Parameters are read at time 0 from the file given by +shim_params=FILE (default
// shim_model_params.txt). +shim_placement=FILE with +gradient_x_mv and +gradient_y_mv adds a
// linear threshold gradient across the array, in mV from one edge to the other.
module shim_analog_model (
    input  logic [14:0] therm,
    input  logic [3:0]  bin,
    output real         vout
);

    localparam int SELECTS = 19;
    localparam real PI = 3.14159265358979;

    // parameters from the block runs
    real vref;                   // reference level at the amplifier's input (V)
    real vos;                    // amplifier offset, vg - vref with no cell current (V)
    real rf;                     // feedback resistor less the loop's gain error (ohm)
    real unity_hz;               // loop unity-gain frequency (Hz)
    real phase_margin_deg;       // loop phase margin (deg)
    real gm_id;                  // unit transconductance over current (1/V)
    real select_current[SELECTS];  // t1..t15, then b0..b3 (A)

    // gradient weights, 1 without a gradient
    real weight[SELECTS];

    // closed loop as two poles
    real omega_n, zeta;

    real target, level, slope;

    // Icarus reads a name with %s only into a packed vector
    typedef logic [8*32-1:0] word_t;

    function automatic word_t select_name(int k);
        word_t name;
        if (k < 15) $sformat(name, "i_t%0d", k + 1);
        else $sformat(name, "i_b%0d", k - 15);
        return name;
    endfunction

    task automatic read_parameters();
        string path;
        word_t name;
        int fd, found;
        real value;
        int seen, known;

        if (!$value$plusargs("shim_params=%s", path)) path = "shim_model_params.txt";
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "shim_analog_model: cannot open %s", path);
        seen = 0;
        while (!$feof(fd)) begin
            found = $fscanf(fd, "%s %f\n", name, value);
            if (found != 2) begin
                if ($feof(fd)) break;
                $fatal(1, "shim_analog_model: %s holds a line that is not a name and a number", path);
            end
            seen++;
            case (name)
                "vref": vref = value;
                "vos": vos = value;
                "rf": rf = value;
                "unity_hz": unity_hz = value;
                "phase_margin_deg": phase_margin_deg = value;
                "gm_id": gm_id = value;
                default: begin
                    known = 0;
                    for (int k = 0; k < SELECTS; k++) begin
                        if (name == select_name(k)) begin
                            select_current[k] = value;
                            known = 1;
                        end
                    end
                    if (!known) $fatal(1, "shim_analog_model: %s names an unknown parameter %s", path, name);
                end
            endcase
        end
        $fclose(fd);
        if (seen != 6 + SELECTS) $fatal(1, "shim_analog_model: %s holds %0d parameters, expected %0d", path, seen, 6 + SELECTS);
    endtask

    // Weight each select by the mean of its units' current under the gradient.
    task automatic apply_gradient();
        localparam int MAP_SIZE = 1024;
        string path;
        real gradient_x, gradient_y, shift_mv;
        real total[SELECTS];
        int  units[SELECTS];
        int  rows[MAP_SIZE], columns[MAP_SIZE], owners[MAP_SIZE];
        int  fd, found, count, last_row, last_column;

        for (int k = 0; k < SELECTS; k++) begin
            weight[k] = 1.0;
            total[k] = 0.0;
            units[k] = 0;
        end
        if (!$value$plusargs("shim_placement=%s", path)) return;
        if (!$value$plusargs("gradient_x_mv=%f", gradient_x)) gradient_x = 0.0;
        if (!$value$plusargs("gradient_y_mv=%f", gradient_y)) gradient_y = 0.0;

        // read the map: row, column and the select that drives the unit (-1 for none)
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "shim_analog_model: cannot open %s", path);
        count = 0;
        last_row = 0;
        last_column = 0;
        while (!$feof(fd)) begin
            if (count == MAP_SIZE) $fatal(1, "shim_analog_model: %s holds more than %0d units", path, MAP_SIZE);
            found = $fscanf(fd, "%d %d %d\n", rows[count], columns[count], owners[count]);
            if (found != 3) begin
                if ($feof(fd)) break;
                $fatal(1, "shim_analog_model: %s holds a line that is not row, column and select", path);
            end
            if (owners[count] >= SELECTS) $fatal(1, "shim_analog_model: %s names select %0d", path, owners[count]);
            if (rows[count] > last_row) last_row = rows[count];
            if (columns[count] > last_column) last_column = columns[count];
            count++;
        end
        $fclose(fd);

        // shift each unit's threshold; a higher threshold lowers the unit's current
        for (int u = 0; u < count; u++) begin
            if (owners[u] < 0) continue;
            shift_mv = gradient_x * (columns[u] - last_column / 2.0) / (last_column + 1)
                     + gradient_y * (rows[u] - last_row / 2.0) / (last_row + 1);
            total[owners[u]] += 1.0 - gm_id * shift_mv * 1e-3;
            units[owners[u]]++;
        end
        for (int k = 0; k < SELECTS; k++) begin
            if (units[k] == 0) $fatal(1, "shim_analog_model: %s places no unit of select %0d", path, k);
            weight[k] = total[k] / units[k];
        end
    endtask

    // Map the loop's unity-gain frequency and phase margin onto L(s) = wa / (s (1 + s / p2)),
    // whose closed loop has wn^2 = wa p2 and 2 zeta wn = p2.
    task automatic set_loop();
        real omega_c, p2, omega_a;
        omega_c = 2.0 * PI * unity_hz;
        p2 = omega_c / $tan((90.0 - phase_margin_deg) * PI / 180.0);
        omega_a = omega_c * $sqrt(1.0 + (omega_c / p2) * (omega_c / p2));
        omega_n = $sqrt(omega_a * p2);
        zeta = p2 / (2.0 * omega_n);
    endtask

    // settled output: vout = vref + vos + Rf I
    function automatic real settled_output(logic [14:0] t, logic [3:0] b);
        real current;
        current = 0.0;
        for (int k = 0; k < 15; k++) if (t[k]) current += select_current[k] * weight[k];
        for (int k = 0; k < 4; k++) if (b[k]) current += select_current[15 + k] * weight[15 + k];
        return vref + vos + rf * current;
    endfunction

    function automatic real magnitude(real x);
        return x < 0.0 ? -x : x;
    endfunction

    // Step the closed loop in 1 ns steps after every change of the selects, until the output
    // rests within 1 uV of its target.
    initial begin
        read_parameters();
        apply_gradient();
        set_loop();
        target = settled_output(therm, bin);
        level = target;
        slope = 0.0;
        forever begin
            @(therm or bin);

            // a change in the time step that ends the settling starts it again
            do begin
                target = settled_output(therm, bin);
                while (magnitude(level - target) > 1e-6 || magnitude(slope) > 1e3) begin
                    #1;
                    target = settled_output(therm, bin);
                    slope += 1e-9 * omega_n * (omega_n * (target - level) - 2.0 * zeta * slope);
                    level += 1e-9 * slope;
                end
                #0;
            end while (settled_output(therm, bin) != target);
            level = target;
            slope = 0.0;
        end
    end

    assign vout = level;

endmodule

// Code to output voltage, registered on the rising clock edge
module shim_dac_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [7:0] code,
    output real        vout
);

    logic [14:0] therm;
    logic [3:0]  bin;

    // register the thermometer and binary selects
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            therm <= '0;
            bin   <= '0;
        end else begin
            therm <= (15'(1) << code[7:4]) - 15'(1);
            bin   <= code[3:0];
        end
    end

    shim_analog_model analog (.therm(therm), .bin(bin), .vout(vout));

endmodule
