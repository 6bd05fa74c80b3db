// Testbench of the SAR logic

`timescale 1ns/1ps

module tb_andante_logic;

    localparam int UNITS = 63;
    localparam int CHAIN = 378;

    // Voltages in LSB of 2.34375 mV, so that every DAC step is an exact binary fraction
    localparam real VREF = 512.0;
    localparam real COMMON = 256.0;
    // A tie reads as DEC = 1, as the floor of the ideal code does
    localparam real TIE_OFFSET = 1.0 / 1024.0;

    // Timer of the testbench
    localparam real TRACK_NS = 250.0;
    localparam real SETTLE_NS = 20.0;
    localparam real DECIDE_NS = 3.0;
    localparam real TIMEOUT_NS = 30.0;

    logic RST_N;
    logic TRACK;
    logic READY;
    logic FORCE;
    logic DEC;
    logic RANGE;
    logic TEST;
    logic SCAN_CLK;
    logic SCAN_EN;
    logic SCAN_IN;
    logic CKC = 1'b0;
    logic [62:0] UNIT_P;
    logic [62:0] UNIT_N;
    logic [3:0] TAP_P;
    logic [3:0] TAP_N;
    logic DONE;
    logic [9:0] DOUT;
    logic SCAN_OUT;

    andante_logic dut (
        .RST_N(RST_N), .TRACK(TRACK), .READY(READY), .FORCE(FORCE), .DEC(DEC),
        .RANGE(RANGE), .TEST(TEST), .SCAN_CLK(SCAN_CLK), .SCAN_EN(SCAN_EN), .SCAN_IN(SCAN_IN),
        .UNIT_P(UNIT_P), .UNIT_N(UNIT_N), .TAP_P(TAP_P), .TAP_N(TAP_N),
        .DONE(DONE), .DOUT(DOUT), .SCAN_OUT(SCAN_OUT)
    );

    // Analog side
    real weight_p [0:62];
    real weight_n [0:62];
    real sampled_p [0:62];
    real sampled_n [0:62];
    real sampled_ladder_p;
    real sampled_ladder_n;
    real input_p;
    real input_n;
    real dither;

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    string misses [$];

    // a low line puts the unit's bottom plate at VREFP, through the unit's own inverter
    function automatic real bottom(input logic line);
        return line ? 0.0 : VREF;
    endfunction

    function automatic real ladder_p();
        return VREF * (TAP_P + 1) / 16.0;
    endfunction

    function automatic real ladder_n();
        return VREF * TAP_N / 16.0;
    endfunction

    task automatic sample_bottoms();
        for (int unit = 0; unit < UNITS; unit++) begin
            sampled_p[unit] = bottom(UNIT_P[unit]);
            sampled_n[unit] = bottom(UNIT_N[unit]);
        end
        sampled_ladder_p = ladder_p();
        sampled_ladder_n = ladder_n();
    endtask

    function automatic real top_difference();
        real top_p;
        real top_n;
        top_p = input_p + (ladder_p() - sampled_ladder_p) / 64.0;
        top_n = input_n + (ladder_n() - sampled_ladder_n) / 64.0;
        for (int unit = 0; unit < UNITS; unit++) begin
            top_p += weight_p[unit] * (bottom(UNIT_P[unit]) - sampled_p[unit]) / 64.0;
            top_n += weight_n[unit] * (bottom(UNIT_N[unit]) - sampled_n[unit]) / 64.0;
        end
        return top_p - top_n;
    endfunction

    // Bookkeeping
    task automatic check(input string name, input bit good);
        if (good) begin
            passed++;
            $display("PASS %s", name);
        end else begin
            failed++;
            misses.push_back(name);
            $display("FAIL %s", name);
        end
    endtask

    function automatic int count_unknown();
        int count = 0;
        logic [138:0] outputs;
        outputs = {UNIT_P, UNIT_N, TAP_P, TAP_N, DONE, DOUT, SCAN_OUT};
        for (int index = 0; index < 139; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                count++;
        return count;
    endfunction

    // Maps
    function automatic logic [2:0] reset_entry(input int unit);
        if (unit < 32)      return 3'd5;
        else if (unit < 48) return 3'd4;
        else if (unit < 56) return 3'd3;
        else if (unit < 60) return 3'd2;
        else if (unit < 62) return 3'd1;
        else                return 3'd0;
    endfunction

    function automatic logic [CHAIN-1:0] reset_map();
        logic [CHAIN-1:0] map;
        for (int unit = 0; unit < UNITS; unit++) begin
            map[3*unit +: 3] = reset_entry(unit);
            map[189 + 3*unit +: 3] = reset_entry(unit);
        end
        return map;
    endfunction

    function automatic logic [CHAIN-1:0] scrambled_map(input int seed);
        logic [CHAIN-1:0] map;
        int order_p [0:62];
        int order_n [0:62];
        int pick;
        int swap;
        int state;
        state = seed;
        for (int unit = 0; unit < UNITS; unit++) begin
            order_p[unit] = unit;
            order_n[unit] = unit;
        end
        for (int unit = UNITS - 1; unit > 0; unit--) begin
            pick = $unsigned($random(state)) % (unit + 1);
            swap = order_p[unit]; order_p[unit] = order_p[pick]; order_p[pick] = swap;
            pick = $unsigned($random(state)) % (unit + 1);
            swap = order_n[unit]; order_n[unit] = order_n[pick]; order_n[pick] = swap;
        end
        for (int unit = 0; unit < UNITS; unit++) begin
            map[3*unit +: 3] = reset_entry(order_p[unit]);
            map[189 + 3*unit +: 3] = reset_entry(order_n[unit]);
        end
        return map;
    endfunction

    function automatic logic [CHAIN-1:0] with_entry(input logic [CHAIN-1:0] map, input bit n_side, input int unit, input logic [2:0] entry);
        map[(n_side ? 189 : 0) + 3*unit +: 3] = entry;
        return map;
    endfunction

    // Scan a map in, returning what came out and how often a line moved
    task automatic scan(input logic [CHAIN-1:0] map, output logic [CHAIN-1:0] shifted_out, output int moved);
        logic [62:0] held_p;
        logic [62:0] held_n;
        moved = 0;
        SCAN_EN = 1'b1;
        #5;
        held_p = UNIT_P;
        held_n = UNIT_N;
        // P bottom plates at VREFP (low lines), N bottom plates at VREFN (high lines)
        if (held_p !== {63{1'b0}} || held_n !== {63{1'b1}})
            moved++;
        for (int index = CHAIN - 1; index >= 0; index--) begin
            SCAN_IN = map[index];
            shifted_out[index] = SCAN_OUT;
            #5 SCAN_CLK = 1'b1;
            #1;
            if (UNIT_P !== held_p || UNIT_N !== held_n)
                moved++;
            #4 SCAN_CLK = 1'b0;
            #1;
            if (UNIT_P !== held_p || UNIT_N !== held_n)
                moved++;
        end
        #5 SCAN_EN = 1'b0;
        #5;
    endtask

    // One conversion with the testbench acting as timer and comparator
    task automatic convert(input real difference, input bit range, input bit test, input int forced, output int code, output int steps);
        int trial;
        RANGE = range;
        TEST = test;
        input_p = COMMON + difference / 2.0;
        input_n = COMMON - difference / 2.0;
        TRACK = 1'b1;
        #(TRACK_NS);
        sample_bottoms();
        TRACK = 1'b0;
        trial = 0;
        while (DONE !== 1'b1 && trial < 14) begin
            #(SETTLE_NS);
            if (DONE === 1'b1)
                break;
            CKC = 1'b1;
            if (trial == forced) begin
                #(TIMEOUT_NS) FORCE = 1'b1;
                #1 CKC = 1'b0;
                #2 FORCE = 1'b0;
            end else begin
                #(DECIDE_NS - 0.5) DEC = (top_difference() + dither + TIE_OFFSET) > 0.0;
                #0.5 READY = 1'b1;
                #1 CKC = 1'b0;
                #1 READY = 1'b0;
            end
            trial++;
        end
        #5;
        code = DOUT;
        steps = trial;
    endtask

    // Reference SAR on the ideal array, for the expected code of a forced trial
    function automatic int reference_code(input real difference, input bit range, input int forced);
        int code;
        int first;
        int origin;
        logic decision;
        decision = 1'b0;
        first = range ? 8 : 9;
        origin = range ? 768 : 512;
        code = origin;
        for (int bit_index = first; bit_index >= 0; bit_index--) begin
            code = code | (1 << bit_index);
            if (first - bit_index != forced)
                decision = (difference - (code - origin) + TIE_OFFSET) > 0.0;
            if (!decision)
                code = code & ~(1 << bit_index);
        end
        return range ? 256 + (code & 511) : code;
    endfunction

    function automatic int ideal_code(input real difference);
        return $rtoi($floor(512.0 + difference));
    endfunction

    task automatic expect_code(input string name, input real difference, input bit range);
        int code;
        int steps;
        int wanted;
        convert(difference, range, 1'b0, -1, code, steps);
        wanted = ideal_code(difference);
        check($sformatf("%s range %0d input %0.3f LSB reads %0d (got %0d, %0d steps)", name, range, difference, wanted, code, steps),
              code == wanted && steps == (range ? 9 : 10));
    endtask

    task automatic sweep(input string name);
        real points_0 [0:15];
        real points_1 [0:11];
        points_0 = '{-511.5, -510.5, -300.25, -128.5, -16.5, -1.5, -0.5, 0.0, 0.5, 1.5, 8.0, 77.75, 255.5, 256.5, 510.5, 511.5};
        points_1 = '{-255.5, -254.5, -100.5, -8.5, -0.5, 0.0, 0.5, 7.5, 64.25, 200.5, 254.5, 255.5};
        foreach (points_0[index])
            expect_code(name, points_0[index], 1'b0);
        foreach (points_1[index])
            expect_code(name, points_1[index], 1'b1);
    endtask

    // Mean code of dithered TEST conversions with shorted inputs
    task automatic mean_test_code(output real mean);
        int code;
        int steps;
        int total;
        total = 0;
        for (int index = 0; index < 64; index++) begin
            dither = -0.5 + (index + 0.5) / 64.0;
            convert(0.0, 1'b1, 1'b1, -1, code, steps);
            total += code;
        end
        dither = 0.0;
        mean = total / 64.0;
    endtask

    task automatic measure_weight(input string name, input bit n_side, input int unit, input real planted);
        logic [CHAIN-1:0] map;
        logic [CHAIN-1:0] ignored;
        int moved;
        real baseline;
        real tested;
        real error;
        map = with_entry(reset_map(), n_side, unit, 3'd6);
        scan(map, ignored, moved);
        mean_test_code(baseline);
        scan(with_entry(map, n_side, unit, 3'd7), ignored, moved);
        mean_test_code(tested);
        error = (tested - baseline) / 8.0 - 1.0;
        $display("  %s unit %0d: baseline %0.4f, tested %0.4f, weight error %0.4f (planted %0.4f)",
                 n_side ? "N" : "P", unit, baseline, tested, error, planted);
        check($sformatf("%s recovers %0.3f on %s unit %0d (got %0.4f)", name, planted, n_side ? "N" : "P", unit, error),
              error > planted - 0.003 && error < planted + 0.003);
    endtask

    initial begin
        logic [CHAIN-1:0] map;
        logic [CHAIN-1:0] readback;
        int moved;
        int code;
        int steps;
        int forced_trials [0:2];

        forced_trials = '{0, 3, 9};
        for (int unit = 0; unit < UNITS; unit++) begin
            weight_p[unit] = 1.0;
            weight_n[unit] = 1.0;
        end
        dither = 0.0;
        input_p = COMMON;
        input_n = COMMON;

        // Reset from power-up, every input defined
        $display("reset");
        #1;
        {RST_N, TRACK, READY, FORCE, DEC, RANGE, TEST, SCAN_CLK, SCAN_EN, SCAN_IN} = 10'b0100000000;
        #20;
        unknown_outputs = count_unknown();
        #20 RST_N = 1'b1;
        #20;
        unknown_outputs += count_unknown();
        $display("unknown output bits after reset: %0d", unknown_outputs);
        check("no unknown output after reset", unknown_outputs == 0);
        check("reset leaves DONE low and DOUT at 0", DONE === 1'b0 && DOUT === 10'd0);

        // Conversions on the reset map
        $display("conversions, reset map");
        sweep("reset map");

        // Lines hold while the chain shifts, and the old map comes out
        $display("scan");
        map = scrambled_map(7);
        scan(map, readback, moved);
        check($sformatf("unit lines held while SCAN_EN is high (%0d moves)", moved), moved == 0);
        check("scan-out reads the reset map", readback === reset_map());
        scan(map, readback, moved);
        check("scan-out reads back the scrambled map", readback === map);

        $display("conversions, scrambled map");
        sweep("scrambled map");

        // A map in which unit 62 of each side leads the 32-group
        map = scrambled_map(11);
        scan(map, readback, moved);
        expect_code("second scrambled map", -200.5, 1'b0);
        expect_code("second scrambled map", 133.5, 1'b1);

        // TEST with shorted inputs
        $display("weight measurement");
        scan(with_entry(reset_map(), 1'b0, 3, 3'd7), readback, moved);
        convert(0.0, 1'b1, 1'b1, -1, code, steps);
        check($sformatf("TEST with P unit 3 at entry 7 reads 520 (got %0d, %0d steps)", code, steps), code == 520 && steps == 10);
        dither = -0.25;
        convert(0.0, 1'b1, 1'b1, -1, code, steps);
        dither = 0.0;
        check($sformatf("TEST with a comparator offset of -0.25 LSB reads 519 (got %0d)", code), code == 519);
        scan(with_entry(reset_map(), 1'b1, 20, 3'd7), readback, moved);
        convert(0.0, 1'b1, 1'b1, -1, code, steps);
        check($sformatf("TEST with N unit 20 at entry 7 reads 520 (got %0d, %0d steps)", code, steps), code == 520 && steps == 10);
        scan(reset_map(), readback, moved);
        convert(0.0, 1'b1, 1'b1, -1, code, steps);
        check($sformatf("TEST with no test unit reads 512 (got %0d, %0d steps)", code, steps), code == 512 && steps == 10);
        convert(-30.5, 1'b1, 1'b1, -1, code, steps);
        check($sformatf("TEST with no test unit reads the input (got %0d)", code), code == ideal_code(-30.5));

        // Planted weight errors, found through dithered TEST conversions
        weight_p[9] = 1.01;
        weight_n[17] = 0.99;
        measure_weight("weight", 1'b0, 9, 0.01);
        measure_weight("weight", 1'b1, 17, -0.01);
        measure_weight("weight", 1'b0, 12, 0.0);
        weight_p[9] = 1.0;
        weight_n[17] = 1.0;

        // A forced trial takes the held decision and counts as one step
        $display("forced trials");
        scan(reset_map(), readback, moved);
        foreach (forced_trials[index]) begin
            int forced;
            forced = forced_trials[index];
            convert(-77.5, 1'b0, 1'b0, forced, code, steps);
            check($sformatf("FORCE at trial %0d reads %0d (got %0d, %0d steps)", forced, reference_code(-77.5, 1'b0, forced), code, steps),
                  code == reference_code(-77.5, 1'b0, forced) && steps == 10);
        end
        convert(140.5, 1'b1, 1'b0, 4, code, steps);
        check($sformatf("FORCE at trial 4 of RANGE 1 reads %0d (got %0d, %0d steps)", reference_code(140.5, 1'b1, 4), code, steps),
              code == reference_code(140.5, 1'b1, 4) && steps == 9);

        // DOUT holds through the next conversion, and DONE falls with TRACK
        $display("output register");
        convert(100.5, 1'b0, 1'b0, -1, code, steps);
        TRACK = 1'b1;
        #1;
        check("DONE falls when TRACK rises", DONE === 1'b0);
        check("DOUT holds after TRACK rises", DOUT === 10'd612);
        #(TRACK_NS) TRACK = 1'b0;
        #(SETTLE_NS + DECIDE_NS) DEC = 1'b0;
        #0.5 READY = 1'b1;
        #1 READY = 1'b0;
        check("DOUT holds while a conversion runs", DOUT === 10'd612 && DONE === 1'b0);

        // Reset in the middle of a conversion
        RST_N = 1'b0;
        #5;
        check("RST_N clears DONE, DOUT and the map", DONE === 1'b0 && DOUT === 10'd0 && count_unknown() == 0);
        #5 RST_N = 1'b1;
        #5;

        $display("testbench: %0d passed, %0d failed", passed, failed);
        foreach (misses[index])
            $display("miss: %s", misses[index]);
        $display("unknown output bits: %0d", unknown_outputs);
        $finish(0);
    end

endmodule
