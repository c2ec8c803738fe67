// ------------------------------------------------------------------
// trim_search_tb.sv   self-checking bench of trim_search around the model
// ------------------------------------------------------------------
`timescale 1ns / 1ps

module trim_search_tb;

    localparam int  TAPS           = 15;
    localparam int  BITS           = 3;
    localparam real PERIOD         = 10.0;
    localparam int  RESET_CODE     = 4;
    localparam int  WATCHDOG       = 200;   // cycles a search may take: 3 bits of SETTLE + VOTES is 27
    localparam int  BOUNDARY_SEEDS = 100;
    localparam int  SHOWN          = 20;    // failures printed one by one

    // ---- the macro and the search ----------------------------------------------------------------------
    logic                 clk = 1'b0;
    logic                 rst_n;              // unknown until the reset test drives it
    logic                 start = 1'b0;
    logic [3:0]           tap = 'x;
    logic                 load = 1'b0;
    logic [BITS*TAPS-1:0] load_codes = 'x;
    logic                 busy, done, bad_tap;
    logic [3:0]           dout;
    logic [BITS*TAPS-1:0] trim;
    real                  vin = 1.15;
    real                  vrefh = 1.55;
    real                  vrefl = 0.75;

    plaquant_model #(.TAPS(TAPS), .SEED(1)) model (
        .vin(vin), .vrefh(vrefh), .vrefl(vrefl), .clk(clk), .trim(trim), .dout(dout));

    trim_search #(.TAPS(TAPS), .BITS(BITS)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .tap(tap), .load(load), .load_codes(load_codes),
        .busy(busy), .done(done), .bad_tap(bad_tap), .dout(dout), .trim(trim));

    always #(PERIOD / 2) clk = ~clk;

    // ---- the die under test ------------------------------------------------------------------------------
    real level    [1:TAPS];   // the tester's search level T_k + s_k / 2
    real offset_v [1:TAPS];
    real step_v   [1:TAPS];
    real noise_v  [1:TAPS];
    int  draw = 4519;         // the bench's own seed for offsets, steps and noise

    int  failures = 0;
    int  reset_unknowns = 0;
    int  searches = 0;
    int  neighbours = 0;
    int  boundary_searches = 0;
    int  boundary_upper = 0;
    real residual_worst = 0.0;

    function automatic real tap_v(int k);
        return vrefl + k * (vrefh - vrefl) / (TAPS + 1);
    endfunction

    function automatic real threshold_v(int k, int code);
        return tap_v(k) + offset_v[k] + (code - RESET_CODE) * step_v[k];
    endfunction

    // the highest code whose threshold lies below the search level, else 0
    function automatic int best_code(int k);
        int best = 0;
        for (int c = 0; c < 8; c++)
            if (threshold_v(k, c) < level[k])
                best = c;
        return best;
    endfunction

    function automatic real gaussian(real sigma);
        return sigma * $dist_normal(draw, 0, 1000000) / 1.0e6;
    endfunction

    function automatic real uniform(real low, real high);
        return low + (high - low) * $dist_uniform(draw, 0, 1000000) / 1.0e6;
    endfunction

    function automatic logic [BITS-1:0] field(logic [BITS*TAPS-1:0] codes, int k);
        return codes[BITS*k-1 -: BITS];
    endfunction

    function automatic int unknowns(logic [BITS*TAPS+2:0] outputs);
        int n = 0;
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                n++;
        return n;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("fail %s", what);
    endtask

    // The die's file is written in the run's folder and read by the model's own loader.
    task automatic put_die(input int number);
        string path;
        int    fd;
        path = $sformatf("die_%0d.txt", number);
        fd = $fopen(path, "w");
        if (fd == 0) begin
            $display("error can't write %s", path);
            $finish(1);
        end
        $fwrite(fd, "band 0\n");
        for (int k = 1; k <= TAPS; k++)
            $fwrite(fd, "%0d %.12f %.12f %.12f\n", k, offset_v[k], step_v[k], noise_v[k]);
        $fclose(fd);
        model.load_parameters(path);
    endtask

    task automatic read_levels();
        string path, line;
        int    fd, k, seen;
        real   v;
        seen = 0;
        if (!$value$plusargs("levels=%s", path)) begin
            $display("error no +levels=FILE with the tester's search levels");
            $finish(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error can't open %s", path);
            $finish(1);
        end
        while ($fgets(line, fd)) begin
            if ($sscanf(line, "%d %f", k, v) != 2 || k < 1 || k > TAPS || v <= vrefl || v >= vrefh) begin
                $display("error %s: line not understood: %s", path, line);
                $finish(1);
            end
            level[k] = v;
            seen |= 1 << k;
        end
        $fclose(fd);
        if (seen != ((1 << (TAPS + 1)) - 2)) begin
            $display("error %s does not give every comparator 1..%0d", path, TAPS);
            $finish(1);
        end
    endtask

    // ---- tester actions (inputs change on the falling edge) ----------------------------------------------
    task automatic reset_search();
        @(negedge clk) rst_n = 1'b0;
        @(negedge clk) rst_n = 1'b1;
    endtask

    // Returns the cycles from start to done, or -1 when done never came.
    task automatic search(input int k, output int cycles);
        @(negedge clk);
        vin   = level[k];
        tap   = 4'(k);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        tap   = 'x;
        cycles = 1;
        while (!done && cycles < WATCHDOG) begin
            if (busy !== 1'b1)
                fail($sformatf("comparator %0d: busy low %0d cycles into a search", k, cycles));
            @(negedge clk);
            cycles++;
        end
        if (!done)
            cycles = -1;
    endtask

    // ---- one die: fifteen searches, each checked ---------------------------------------------------------
    task automatic search_die(input int number, input bit noisy, input bit boundary);
        logic [BITS*TAPS-1:0] earlier;
        int cycles, got, best, limit;
        real spacing;
        for (int k = 1; k <= TAPS; k++) begin
            earlier = trim;
            search(k, cycles);
            searches++;
            if (cycles < 0) begin
                fail($sformatf("die %0d comparator %0d: no done within %0d cycles", number, k, WATCHDOG));
                reset_search();
                continue;
            end
            if (busy !== 1'b0)
                fail($sformatf("die %0d comparator %0d: busy still high at done", number, k));
            for (int j = 1; j <= TAPS; j++)
                if (j != k && field(trim, j) !== field(earlier, j))
                    fail($sformatf("die %0d comparator %0d: comparator %0d's code moved", number, k, j));

            got  = field(trim, k);
            best = best_code(k);
            if (^field(trim, k) === 1'bx) begin
                fail($sformatf("die %0d comparator %0d: code unknown", number, k));
                continue;
            end

            // A neighbour is accepted on a noisy die only where the boundary between the two codes,
            // the threshold of the upper one, lies within 3 sigma of the search level.
            if (got != best) begin
                limit = (got > best) ? got : best;
                spacing = threshold_v(k, limit) - level[k];
                if (noisy && (got == best + 1 || got == best - 1) && spacing < 3.0 * noise_v[k] && spacing > -3.0 * noise_v[k])
                    neighbours++;
                else
                    fail($sformatf("die %0d comparator %0d: code %0d, best %0d (threshold at code %0d %.3f mV from the search level)",
                                   number, k, got, best, limit, 1.0e3 * spacing));
            end
            if (boundary) begin
                boundary_searches++;
                if (threshold_v(k, got) >= level[k] - 1.0e-9)
                    boundary_upper++;
            end
            if (got > 0 && got < 7 && $abs(threshold_v(k, got) - tap_v(k)) > residual_worst)
                residual_worst = $abs(threshold_v(k, got) - tap_v(k));
        end
    endtask

    // ---- dies -----------------------------------------------------------------------------------------------
    task automatic random_die(input bit noisy);
        for (int k = 1; k <= TAPS; k++) begin
            offset_v[k] = gaussian(3.5e-3);
            step_v[k]   = uniform(4.0e-3, 5.0e-3);
            noise_v[k]  = noisy ? uniform(0.44e-3, 0.47e-3) : 0.0;
        end
    endtask

    // Every code from 0 to 7 as a best code, the search level halfway between two thresholds, and
    // two comparators trimmed against each end of the bank.
    task automatic spread_die();
        int c;
        for (int k = 1; k <= TAPS; k++) begin
            step_v[k]  = uniform(4.0e-3, 5.0e-3);
            noise_v[k] = 0.0;
            c = k % 8;
            offset_v[k] = level[k] - tap_v(k) - (c + 0.5 - RESET_CODE) * step_v[k];
        end
        offset_v[7]  = 30.0e-3;     // every threshold above the level: code 0
        offset_v[15] = -30.0e-3;    // every threshold below: code 7
    endtask

    // The threshold of one code placed exactly on the search level, codes 1 to 7 in turn.
    task automatic boundary_die();
        int c;
        for (int k = 1; k <= TAPS; k++) begin
            step_v[k]   = uniform(4.0e-3, 5.0e-3);
            noise_v[k]  = 0.45e-3;
            c = 1 + (k % 7);
            offset_v[k] = level[k] - tap_v(k) - (c - RESET_CODE) * step_v[k];
        end
    endtask

    // ---- reset test ---------------------------------------------------------------------------------------
    // The reset is asserted from an unknown level, as at power-up. Unknown output bits are counted
    // at every falling edge of a reset held with unknown inputs, and for ten cycles after its release.
    task automatic reset_test();
        rst_n = 1'b0;
        start = 1'bx;
        load  = 1'bx;
        #(PERIOD / 4);
        reset_unknowns += unknowns({busy, done, bad_tap, trim});
        repeat (4) begin
            @(negedge clk);
            reset_unknowns += unknowns({busy, done, bad_tap, trim});
        end
        start = 1'b0;
        load  = 1'b0;
        rst_n = 1'b1;
        repeat (10) begin
            @(negedge clk);
            reset_unknowns += unknowns({busy, done, bad_tap, trim});
        end
        if (trim !== {TAPS{3'(RESET_CODE)}} || busy !== 1'b0 || done !== 1'b0 || bad_tap !== 1'b0)
            fail("reset: outputs not at their reset values");
    endtask

    // A reset in the middle of a search returns every code to 3'b100.
    task automatic reset_during_search();
        @(negedge clk);
        vin   = level[8];
        tap   = 4'd8;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        if (bad_tap !== 1'b0)
            fail("a start on comparator 8 after tap 0: bad_tap still high");
        repeat (7) @(negedge clk);
        if (busy !== 1'b1)
            fail("reset during a search: busy low in the middle of a search");
        rst_n = 1'b0;
        #(PERIOD / 4);
        reset_unknowns += unknowns({busy, done, bad_tap, trim});
        if (trim !== {TAPS{3'(RESET_CODE)}} || busy !== 1'b0 || done !== 1'b0)
            fail("reset during a search: outputs not at their reset values");
        @(negedge clk) rst_n = 1'b1;
    endtask

    // ---- load port ------------------------------------------------------------------------------------------
    task automatic load_test(input logic [BITS*TAPS-1:0] codes, input string what);
        @(negedge clk);
        load       = 1'b1;
        load_codes = codes;
        @(negedge clk);
        load       = 1'b0;
        load_codes = 'x;
        if (trim !== codes)
            fail($sformatf("load (%s): trim %h, loaded %h", what, trim, codes));
        if (busy !== 1'b0 || done !== 1'b0)
            fail($sformatf("load (%s): busy or done high after a load", what));
        repeat (3) @(negedge clk);
        if (trim !== codes)
            fail($sformatf("load (%s): trim %h did not hold the loaded %h", what, trim, codes));
    endtask

    // ---- a start naming no comparator --------------------------------------------------------------------------
    task automatic bad_tap_test();
        logic [BITS*TAPS-1:0] earlier;
        earlier = trim;
        @(negedge clk);
        tap   = 4'd0;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        tap   = 'x;
        if (bad_tap !== 1'b1)
            fail("tap 0: bad_tap not raised");
        repeat (WATCHDOG / 4) begin
            if (busy !== 1'b0 || done !== 1'b0)
                fail("tap 0: busy or done raised");
            if (trim !== earlier)
                fail("tap 0: a code changed");
            @(negedge clk);
        end
    endtask

    // ---- the run ----------------------------------------------------------------------------------------------
    logic [BITS*TAPS-1:0] found;
    int die = 0;

    initial begin
        // the model's own initial block clears its parameters at time 0
        #1;
        read_levels();
        random_die(1'b0);
        put_die(0);
        reset_test();

        // noiseless dies: exactly the best code
        repeat (4) begin
            die++;
            random_die(1'b0);
            put_die(die);
            reset_search();
            search_die(die, 1'b0, 1'b0);
        end
        die++;
        spread_die();
        put_die(die);
        reset_search();
        search_die(die, 1'b0, 1'b0);

        // stored codes restored after a reset, then the all-zero and all-one words
        found = trim;
        reset_search();
        if (trim !== {TAPS{3'(RESET_CODE)}})
            fail("reset ahead of the load: codes not 3'b100");
        load_test(found, "the last die's codes");
        load_test('0, "all zero");
        load_test('1, "all one");
        bad_tap_test();
        reset_during_search();

        // noisy dies: a neighbour within 3 sigma of its boundary
        repeat (4) begin
            die++;
            random_die(1'b1);
            put_die(die);
            reset_search();
            search_die(die, 1'b1, 1'b0);
        end

        // the boundary on the search level, over 100 noise seeds
        die++;
        boundary_die();
        put_die(die);
        for (int s = 1; s <= BOUNDARY_SEEDS; s++) begin
            model.seed = 1000 + s;    // the model's noise seed
            reset_search();
            search_die(die, 1'b1, 1'b1);
        end

        $display("figure failures %0d", failures);
        $display("figure reset_unknowns %0d", reset_unknowns);
        $display("figure searches %0d", searches);
        $display("figure neighbour_codes %0d", neighbours);
        $display("figure boundary_upper_fraction %.4f", real'(boundary_upper) / real'(boundary_searches));
        $display("figure residual_worst_mv %.4f", 1.0e3 * residual_worst);
        $display("end");
        $finish(0);
    end

endmodule
