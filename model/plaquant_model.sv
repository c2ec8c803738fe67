// ------------------------------------------------------------------
// plaquant_model.sv   real-number model of the flash ADC macro
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module plaquant_model #(
    parameter int    TAPS = 15,
    parameter int    SEED = 1,
    parameter string PARAMETERS = ""
) (
    input  real               vin,
    input  real               vrefh,
    input  real               vrefl,
    input  logic              clk,
    input  logic [3*TAPS-1:0] trim,
    output logic [3:0]        dout
);

    localparam int RESET_CODE = 4;

    // ---- comparator parameters ------------------------------------------------------------------------
    // offset_v[k]: threshold at code 4 less the tap, from the line through the fixture's codes 0 and 7
    real offset_v [1:TAPS];
    real step_v   [1:TAPS];
    real noise_v  [1:TAPS];
    real band_v;                 // |vin - threshold| below this leaves the comparator undecided
    int  seed;
    bit  loaded;

    initial begin
        seed   = SEED;
        band_v = 0.0;
        loaded = 0;
        for (int k = 1; k <= TAPS; k++) begin
            offset_v[k] = 0.0;
            step_v[k]   = 0.0;
            noise_v[k]  = 0.0;
        end
        if (PARAMETERS != "")
            load_parameters(PARAMETERS);
    end

    // File format, one item a line, '#' starts a comment:
    //   band <volts>
    //   <k> <offset volts> <step volts> <noise volts rms>
    task automatic load_parameters(input string path);
        int    fd, k, got, seen;
        string line, word;
        real   a, b, c;
        seen = 0;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "plaquant_model: can't open the parameter file %s", path);
        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "band %f", a) == 1) begin
                band_v = a;
                continue;
            end
            got = $sscanf(line, "%d %f %f %f", k, a, b, c);
            if (got != 4 || k < 1 || k > TAPS)
                $fatal(1, "plaquant_model: %s: line not understood: %s", path, line);
            if (b <= 0.0 || c < 0.0)
                $fatal(1, "plaquant_model: %s: comparator %0d needs a positive step and noise >= 0", path, k);
            offset_v[k] = a;
            step_v[k]   = b;
            noise_v[k]  = c;
            seen |= 1 << k;
        end
        $fclose(fd);
        if (seen != ((1 << (TAPS + 1)) - 2))
            $fatal(1, "plaquant_model: %s does not give every comparator 1..%0d", path, TAPS);
        loaded = 1;
    endtask

    // ---- comparators --------------------------------------------------------------------------------------
    // Comparator k decides vin > T_k + offset_k + (code_k - 4) * step_k + noise at the rising edge, and its
    // latch holds th/tl until the next one. Within the resolution band it reads th = tl = 0.
    logic [TAPS:1] th, tl;

    function automatic real tap_v(int k);
        return vrefl + k * (vrefh - vrefl) / (TAPS + 1);
    endfunction

    function automatic real threshold_v(int k, logic [2:0] code);
        return tap_v(k) + offset_v[k] + (int'(code) - RESET_CODE) * step_v[k];
    endfunction

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // ---- encoder ------------------------------------------------------------------------------------------
    // AND plane: row r is hot when T_r < vin < T_r+1; an undecided comparator keeps two adjacent rows hot.
    // OR plane: Gray bit j is the OR of the hot rows whose Gray code has bit j.
    function automatic logic [3:0] encode(logic [TAPS:1] h, logic [TAPS:1] l);
        logic [15:0] row;
        logic [3:0]  gray;
        row[0]  = !h[1];
        for (int r = 1; r < TAPS; r++)
            row[r] = !(l[r] || h[r + 1]);
        row[15] = !l[TAPS];
        gray = 4'b0000;
        for (int r = 0; r < 16; r++)
            if (row[r])
                gray |= 4'(r ^ (r >> 1));
        return gray;
    endfunction

    // ---- conversion ---------------------------------------------------------------------------------------
    // The output latches take the previous conversion's code at the same edge that samples the next.
    always @(posedge clk) begin
        real x;
        if (!loaded)
            $fatal(1, "plaquant_model: clocked before its parameters were loaded");
        dout <= encode(th, tl);
        for (int k = 1; k <= TAPS; k++) begin
            x = vin - threshold_v(k, trim[3*k-1 -: 3]) + noise_v[k] * gaussian();
            if (x > band_v) begin
                th[k] <= 1'b1;
                tl[k] <= 1'b0;
            end else if (x < -band_v) begin
                th[k] <= 1'b0;
                tl[k] <= 1'b1;
            end else begin
                th[k] <= 1'b0;
                tl[k] <= 1'b0;
            end
        end
    end

endmodule
