// ------------------------------------------------------------------
// model_bench.sv   model and trim search under a tester sequence
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module model_bench #(
    parameter int SEED     = 1,
    parameter int PATIENCE = 200    // cycles a search may take: 3 x (SETTLE + VOTES) + 1 at the defaults
);

    localparam int  TAPS        = 15;
    localparam real HALF_PERIOD = 5.0;     // ns, 100 MS/s

    real                vin, vrefh, vrefl;
    logic               clk, rst_n, start, load;
    logic [3:0]         tap;
    logic [3*TAPS-1:0]  load_codes, stored;
    wire  [3*TAPS-1:0]  trim;
    wire  [3:0]         dout;
    wire                busy, done, bad_tap;

    plaquant_model #(.TAPS(TAPS), .SEED(SEED)) adc (
        .vin, .vrefh, .vrefl, .clk, .trim, .dout);

    trim_search #(.TAPS(TAPS)) search (
        .clk, .rst_n, .start, .tap, .load, .load_codes, .busy, .done, .bad_tap, .dout, .trim);

    // ---- one clock cycle --------------------------------------------------------------------------------
    // Inputs change while clk is low, half a period before the rising edge that samples them.
    task automatic cycle();
        #(HALF_PERIOD) clk = 1'b1;
        #(HALF_PERIOD) clk = 1'b0;
    endtask

    // ---- sequence -----------------------------------------------------------------------------------------
    string path, line, word, name;
    int    fd, count, k, lines_read;
    int    codes [1:TAPS];
    real   level, high, low;

    initial begin
        clk = 1'b0;  rst_n = 1'b0;  start = 1'b0;  load = 1'b0;  tap = '0;
        load_codes = '0;  stored = '0;  vin = 0.0;  vrefh = 0.0;  vrefl = 0.0;
        lines_read = 0;
        if (!$value$plusargs("sequence=%s", path))
            $fatal(1, "model_bench: give the sequence file as +sequence=PATH");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "model_bench: can't open the sequence file %s", path);
        #1 rst_n = 1'b1;

        while ($fgets(line, fd)) begin
            lines_read++;
            if (line.len() < 2 || line.substr(0, 0) == "#")
                continue;
            if ($sscanf(line, "%s", word) != 1)
                $fatal(1, "model_bench: %s line %0d not understood: %s", path, lines_read, line);

            if (word == "reference") begin
                if ($sscanf(line, "reference %f %f", high, low) != 2 || high <= low)
                    $fatal(1, "model_bench: line %0d: reference needs vrefh > vrefl", lines_read);
                vrefh = high;
                vrefl = low;
            end else if (word == "parameters") begin
                if ($sscanf(line, "parameters %s", name) != 1)
                    $fatal(1, "model_bench: line %0d: parameters needs a file", lines_read);
                adc.load_parameters(name);
            end else if (word == "reset") begin
                // asynchronous, with the clock low: the trim returns to its reset codes
                rst_n = 1'b0;
                #1 rst_n = 1'b1;
            end else if (word == "search") begin
                if ($sscanf(line, "search %d %f", k, level) != 2)
                    $fatal(1, "model_bench: line %0d: search needs a comparator and a level", lines_read);
                vin   = level;
                tap   = 4'(k);
                start = 1'b1;
                cycle();
                start = 1'b0;
                if (bad_tap)
                    $fatal(1, "model_bench: line %0d: the search refused comparator %0d", lines_read, k);
                count = 0;
                while (!done) begin
                    if (++count > PATIENCE)
                        $fatal(1, "model_bench: comparator %0d's search not done in %0d cycles", k, PATIENCE);
                    cycle();
                end
                $display("searched %0d %0d", k, count + 1);
            end else if (word == "read") begin
                // the tester keeps the codes, as it would store them on the part
                stored = trim;
                $write("codes");
                for (int i = 1; i <= TAPS; i++)
                    $write(" %0d", trim[3*i-1 -: 3]);
                $write("\n");
            end else if (word == "keep") begin
                // codes stored on the part earlier, comparator 1 first
                if ($sscanf(line, "keep %d %d %d %d %d %d %d %d %d %d %d %d %d %d %d", codes[1], codes[2],
                            codes[3], codes[4], codes[5], codes[6], codes[7], codes[8], codes[9], codes[10],
                            codes[11], codes[12], codes[13], codes[14], codes[15]) != TAPS)
                    $fatal(1, "model_bench: line %0d: keep needs %0d codes", lines_read, TAPS);
                for (int i = 1; i <= TAPS; i++) begin
                    if (codes[i] < 0 || codes[i] > 7)
                        $fatal(1, "model_bench: line %0d: code %0d is not 0..7", lines_read, codes[i]);
                    stored[3*i-1 -: 3] = 3'(codes[i]);
                end
            end else if (word == "restore") begin
                load_codes = stored;
                load       = 1'b1;
                cycle();
                load       = 1'b0;
                if (trim !== stored)
                    $fatal(1, "model_bench: the load port did not restore the codes (%h, not %h)", trim, stored);
                $display("restored");
            end else if (word == "convert") begin
                // one conversion; dout then holds the code of the conversion before
                if ($sscanf(line, "convert %f", level) != 1)
                    $fatal(1, "model_bench: line %0d: convert needs a level", lines_read);
                vin = level;
                cycle();
                if ($isunknown(dout))
                    $fatal(1, "model_bench: dout is unknown (%b) at line %0d", dout, lines_read);
                $display("dout %0d", dout);
            end else begin
                $fatal(1, "model_bench: %s line %0d: unknown command %s", path, lines_read, word);
            end
        end
        $fclose(fd);
        $display("end %0d", lines_read);
        $finish;
    end

endmodule
