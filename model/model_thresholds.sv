// ------------------------------------------------------------------
// model_thresholds.sv   model's code-4 thresholds bisected through dout
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module model_thresholds #(
    parameter real RESOLUTION = 0.1e-3,    // final bracket (V)
    parameter real SPAN       = 25.0e-3    // bracket: the tap +- SPAN
);

    localparam int  TAPS   = 15;
    localparam real PERIOD = 10.0;           // ns, 100 MS/s
    localparam real VREFH  = 1.55;
    localparam real VREFL  = 0.75;

    real               vin;
    logic              clk;
    logic [3*TAPS-1:0] trim;
    logic [3:0]        dout;

    plaquant_model #(.TAPS(TAPS)) dut (
        .vin(vin), .vrefh(VREFH), .vrefl(VREFL), .clk(clk), .trim(trim), .dout(dout)
    );

    function automatic int binary(logic [3:0] gray);
        return {gray[3], ^gray[3:2], ^gray[3:1], ^gray[3:0]};
    endfunction

    // one conversion: vin sampled at a rising edge, its code on dout after the next
    task automatic convert(input real level, output int code);
        vin = level;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 2) clk = 1'b0;
        #(PERIOD / 4) clk = 1'b1;
        #(PERIOD / 4);
        if ($isunknown(dout))
            $fatal(1, "model_thresholds: dout is unknown after a conversion at %.6f V", level);
        code = binary(dout);
        #(PERIOD / 4) clk = 1'b0;
        #(PERIOD / 2);
    endtask

    real   tap, lo, hi, mid;
    int    code;
    string path;

    // The file comes as a plusarg and is loaded by the model's own task: Icarus binds no string
    // parameter from one module to another.
    initial begin
        if (!$value$plusargs("parameters=%s", path))
            $fatal(1, "model_thresholds: give the parameter file (+parameters=PATH)");
        dut.load_parameters(path);
        clk  = 1'b0;
        vin  = VREFL;
        trim = {TAPS{3'b100}};
        #1;

        // bisection of each comparator at code 4
        for (int k = 1; k <= TAPS; k++) begin
            tap = VREFL + k * (VREFH - VREFL) / (TAPS + 1);
            lo  = tap - SPAN;
            hi  = tap + SPAN;
            convert(lo, code);
            if (code >= k)
                $fatal(1, "model_thresholds: comparator %0d reads above at %.6f V, below its bracket", k, lo);
            convert(hi, code);
            if (code < k)
                $fatal(1, "model_thresholds: comparator %0d reads below at %.6f V, above its bracket", k, hi);
            while (hi - lo > RESOLUTION) begin
                mid = 0.5 * (lo + hi);
                convert(mid, code);
                if (code >= k)
                    hi = mid;
                else
                    lo = mid;
            end
            $display("threshold %0d %.9f", k, 0.5 * (lo + hi));
        end
        $finish;
    end

endmodule
