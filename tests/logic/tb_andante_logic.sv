// Testbench of the SAR logic in the real-number model

`timescale 1ns/1ps

module tb_andante_logic;

    localparam int UNITS = 63;
    localparam int CHAIN = 378;
    localparam real LSB = 1.2 / 512.0;
    localparam real COMMON = 0.6;
    localparam real UNIT_FF = 56.0;
    localparam real TIE = 1.0e-9;

    real  vinp = COMMON;
    real  vinn = COMMON;
    logic CLK;
    logic RST_N;
    logic RANGE;
    logic TEST;
    logic [1:0] DELAY;
    logic SCAN_CLK;
    logic SCAN_EN;
    logic SCAN_IN;
    logic [9:0] DOUT;
    logic DONE;
    logic SCAN_OUT;

    andante_model dut (
        .VINP(vinp), .VINN(vinn), .CLK(CLK), .RST_N(RST_N), .RANGE(RANGE), .TEST(TEST),
        .DELAY(DELAY), .SCAN_CLK(SCAN_CLK), .SCAN_EN(SCAN_EN), .SCAN_IN(SCAN_IN),
        .DOUT(DOUT), .DONE(DONE), .SCAN_OUT(SCAN_OUT)
    );

    int passed = 0;
    int failed = 0;
    int unknown_outputs = 0;
    int forced_steps = 0;
    int line_moves = 0;
    bit watch_lines = 1'b0;
    string misses [$];

    // count the timer's forced steps and any unit line that moves while watched
    always @(posedge dut.force_step)
        forced_steps++;

    always @(dut.unit_p or dut.unit_n)
        if (watch_lines)
            line_moves++;

    // Array of equal units with no parasitic, so that one unit moves a side by 8 LSB exactly
    task automatic ideal_array();
        for (int unit = 0; unit < UNITS; unit++) begin
            dut.side_p.capacitance[unit] = UNIT_FF;
            dut.side_n.capacitance[unit] = UNIT_FF;
        end
        for (int code = 0; code < 16; code++) begin
            dut.side_p.ladder_charge[code] = UNIT_FF * 1.2 * code / 16.0;
            dut.side_n.ladder_charge[code] = UNIT_FF * 1.2 * code / 16.0;
        end
        dut.side_p.ladder_capacitance = UNIT_FF;
        dut.side_n.ladder_capacitance = UNIT_FF;
        dut.side_p.parasitic = 0.0;
        dut.side_n.parasitic = 0.0;
        dut.side_p.vref = 1.2;
        dut.side_n.vref = 1.2;
        dut.comparator.noise = 0.0;
        dut.comparator.offset = 0.0;
    endtask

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
        outputs = {dut.unit_p, dut.unit_n, dut.tap_p, dut.tap_n, DONE, DOUT, SCAN_OUT};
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

    // Scan a map in through the pins, returning what came out and how often a line moved
    task automatic scan(input logic [CHAIN-1:0] map, output logic [CHAIN-1:0] shifted_out, output int moved);
        SCAN_EN = 1'b1;
        #5;
        // P bottom plates at VREFP (low lines), N bottom plates at VREFN (high lines)
        moved = (dut.unit_p !== {63{1'b0}} || dut.unit_n !== {63{1'b1}}) ? 1 : 0;
        line_moves = 0;
        watch_lines = 1'b1;
        for (int index = CHAIN - 1; index >= 0; index--) begin
            SCAN_IN = map[index];
            shifted_out[index] = SCAN_OUT;
            #2.5 SCAN_CLK = 1'b1;
            #2.5 SCAN_CLK = 1'b0;
        end
        watch_lines = 1'b0;
        moved += line_moves;
        #5 SCAN_EN = 1'b0;
        #5;
    endtask

    // One conversion through the pins: 250 ns of tracking, then up to 740 ns for the decisions
    task automatic convert(input real difference, input bit range, input bit test, output int code, output int steps);
        RANGE = range;
        TEST = test;
        vinp = COMMON + difference / 2.0;
        vinn = COMMON - difference / 2.0;
        CLK = 1'b1;
        #250 CLK = 1'b0;
        fork
            wait (DONE === 1'b1);
            #740;
        join_any
        disable fork;
        #5;
        code = DOUT;
        steps = dut.logic_core.step;
        if (DONE !== 1'b1)
            code = -1;
    endtask

    // Reference SAR on the ideal array: a tie is forced by the timer and keeps the held decision
    task automatic reference_code(input real difference, input bit range, inout logic decision, output int ties, output int result);
        int code;
        int first;
        int origin;
        real residue;
        first = range ? 8 : 9;
        origin = range ? 768 : 512;
        code = origin;
        ties = 0;
        for (int bit_index = first; bit_index >= 0; bit_index--) begin
            code = code | (1 << bit_index);
            residue = difference - (code - origin) * LSB;
            if (residue > TIE || residue < -TIE)
                decision = residue > 0.0;
            else
                ties++;
            if (!decision)
                code = code & ~(1 << bit_index);
        end
        result = range ? 256 + (code & 511) : code;
    endtask

    task automatic expect_code(input string name, input real lsbs, input bit range);
        int code;
        int steps;
        int wanted;
        convert(lsbs * LSB, range, 1'b0, code, steps);
        wanted = $rtoi($floor(512.0 + lsbs));
        check($sformatf("%s range %0d input %0.3f LSB reads %0d (got %0d, %0d steps)", name, range, lsbs, wanted, code, steps),
              code == wanted && steps == (range ? 9 : 10));
    endtask

    task automatic sweep(input string name);
        real points_0 [0:15];
        real points_1 [0:11];
        points_0 = '{-511.5, -510.5, -300.25, -128.5, -16.5, -1.5, -0.5, 0.25, 0.5, 1.5, 8.5, 77.75, 255.5, 256.5, 510.5, 511.5};
        points_1 = '{-255.5, -254.5, -100.5, -8.5, -0.5, 0.25, 0.5, 7.5, 64.25, 200.5, 254.5, 255.5};
        foreach (points_0[index])
            expect_code(name, points_0[index], 1'b0);
        foreach (points_1[index])
            expect_code(name, points_1[index], 1'b1);
    endtask

    // Mean TEST code over an input swept uniformly over 2 LSB, as the calibration does
    task automatic swept_reading(output real mean);
        int code;
        int steps;
        int total;
        total = 0;
        for (int index = 0; index < 64; index++) begin
            convert((-1.0 + (index + 0.5) / 32.0) * LSB, 1'b1, 1'b1, code, steps);
            total += code;
        end
        mean = total / 64.0;
    endtask

    // A unit's weight against reference unit 0 of its side, each in its own test map
    task automatic measure_weight(input string name, input bit n_side, input int unit, input real planted);
        logic [CHAIN-1:0] ignored;
        int moved;
        real reference;
        real tested;
        real error;
        scan(with_entry(reset_map(), n_side, 0, 3'd7), ignored, moved);
        swept_reading(reference);
        scan(with_entry(reset_map(), n_side, unit, 3'd7), ignored, moved);
        swept_reading(tested);
        error = tested - reference;
        $display("  %s unit %0d: reference %0.4f, tested %0.4f, weight error %0.4f LSB (planted %0.4f)",
                 n_side ? "N" : "P", unit, reference, tested, error, planted);
        check($sformatf("%s recovers %0.3f LSB on %s unit %0d (got %0.4f)", name, planted, n_side ? "N" : "P", unit, error),
              error > planted - 0.02 && error < planted + 0.02);
    endtask

    initial begin
        logic [CHAIN-1:0] map;
        logic [CHAIN-1:0] readback;
        logic decision;
        int moved;
        int code;
        int steps;
        int ties;
        int wanted;
        int forced_before;
        real transitions [0:3];

        transitions = '{0.0, 64.0, -77.0, 100.0};
        ideal_array();

        // Reset from power-up, every input defined
        $display("reset");
        {CLK, RST_N, RANGE, TEST, DELAY, SCAN_CLK, SCAN_EN, SCAN_IN} = 9'b000000000;
        #20;
        unknown_outputs = count_unknown();
        #20 RST_N = 1'b1;
        #20;
        unknown_outputs += count_unknown();
        $display("unknown output bits after reset: %0d", unknown_outputs);
        check("no unknown output after reset", unknown_outputs == 0);
        check("reset leaves DONE low and DOUT at 0", DONE === 1'b0 && DOUT === 10'd0);

        // Conversions on the reset map, both ranges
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

        // SCAN_EN held through a conversion: no line moves, and the next conversion is sound
        $display("SCAN_EN held during a conversion");
        SCAN_EN = 1'b1;
        #5;
        line_moves = 0;
        watch_lines = 1'b1;
        convert(100.5 * LSB, 1'b0, 1'b0, code, steps);
        watch_lines = 1'b0;
        check($sformatf("unit lines held through a conversion with SCAN_EN high (%0d moves)", line_moves), line_moves == 0);
        check("the map survives a conversion with SCAN_EN high", dut.logic_core.chain === map);
        SCAN_EN = 1'b0;
        #5;
        expect_code("after SCAN_EN", 100.5, 1'b0);

        // TEST on each side: a unit under test reads 8 LSB above the input
        $display("TEST conversions");
        scan(with_entry(reset_map(), 1'b0, 3, 3'd7), readback, moved);
        convert(0.25 * LSB, 1'b1, 1'b1, code, steps);
        check($sformatf("TEST with P unit 3 at entry 7 reads 520 (got %0d, %0d steps)", code, steps), code == 520 && steps == 10);
        convert(-3.5 * LSB, 1'b1, 1'b1, code, steps);
        check($sformatf("TEST with P unit 3 and -3.5 LSB at the input reads 516 (got %0d)", code), code == 516);
        scan(with_entry(reset_map(), 1'b1, 20, 3'd7), readback, moved);
        convert(0.25 * LSB, 1'b1, 1'b1, code, steps);
        check($sformatf("TEST with N unit 20 at entry 7 reads 520 (got %0d, %0d steps)", code, steps), code == 520 && steps == 10);
        scan(reset_map(), readback, moved);
        convert(-30.5 * LSB, 1'b1, 1'b1, code, steps);
        check($sformatf("TEST with no test unit reads the input (got %0d)", code), code == 481);

        // Planted weight errors, found through swept TEST readings against the reference unit
        $display("weight measurement");
        dut.side_p.capacitance[9] = UNIT_FF * 1.05;
        dut.side_n.capacitance[40] = UNIT_FF * 0.97;
        measure_weight("weight", 1'b0, 9, 0.4);
        measure_weight("weight", 1'b1, 40, -0.24);
        measure_weight("weight", 1'b0, 12, 0.0);
        ideal_array();

        // Ties stall the comparator: the timer forces the step and the held decision stands
        $display("timeout");
        scan(reset_map(), readback, moved);
        foreach (transitions[index]) begin
            real lsbs;
            lsbs = transitions[index];
            decision = dut.dec;
            reference_code(lsbs * LSB, 1'b0, decision, ties, wanted);
            forced_before = forced_steps;
            convert(lsbs * LSB, 1'b0, 1'b0, code, steps);
            check($sformatf("input %0.1f LSB on a transition reads %0d with %0d forced trials (got %0d, %0d forced, %0d steps)",
                            lsbs, wanted, ties, code, forced_steps - forced_before, steps),
                  code == wanted && forced_steps - forced_before == ties && ties > 0 && steps == 10);
        end
        decision = dut.dec;
        reference_code(64.0 * LSB, 1'b1, decision, ties, wanted);
        forced_before = forced_steps;
        convert(64.0 * LSB, 1'b1, 1'b0, code, steps);
        check($sformatf("RANGE 1 input 64 LSB reads %0d with %0d forced trials (got %0d, %0d forced)", wanted, ties, code,
                        forced_steps - forced_before),
              code == wanted && forced_steps - forced_before == ties && steps == 9);

        // DOUT holds through the next conversion, and DONE falls with the track phase
        $display("output register");
        expect_code("before the hold", 100.5, 1'b0);
        CLK = 1'b1;
        #1;
        check("DONE falls when CLK rises", DONE === 1'b0);
        check("DOUT holds after CLK rises", DOUT === 10'd612);
        vinp = COMMON - 50.0 * LSB;
        vinn = COMMON + 50.0 * LSB;
        #249 CLK = 1'b0;
        #60;
        check("DOUT holds while a conversion runs", DOUT === 10'd612 && DONE === 1'b0);
        wait (DONE === 1'b1);
        #5;
        check($sformatf("the next conversion reads 412 (got %0d)", DOUT), DOUT === 10'd412);

        // Reset in the middle of a conversion
        $display("reset during a conversion");
        scan(map, readback, moved);
        vinp = COMMON + 200.5 * LSB / 2.0;
        vinn = COMMON - 200.5 * LSB / 2.0;
        CLK = 1'b1;
        #250 CLK = 1'b0;
        #100 RST_N = 1'b0;
        #5;
        check("RST_N clears DONE and DOUT mid-conversion", DONE === 1'b0 && DOUT === 10'd0 && count_unknown() == 0);
        check("RST_N loads the reset map", dut.logic_core.chain === reset_map());
        #500;
        check("no conversion runs while RST_N is low", DONE === 1'b0 && dut.ckc === 1'b0);
        RST_N = 1'b1;
        #20;
        expect_code("after a reset in mid-conversion", 200.5, 1'b0);

        $display("testbench: %0d passed, %0d failed", passed, failed);
        foreach (misses[index])
            $display("miss: %s", misses[index]);
        $display("unknown output bits: %0d", unknown_outputs);
        $finish(0);
    end

endmodule
