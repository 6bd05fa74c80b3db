// SAR logic of the andante ADC

`timescale 1ns/100ps

module andante_logic (
    input  logic        RST_N,
    input  logic        TRACK,
    input  logic        READY,
    input  logic        FORCE,
    input  logic        DEC,
    input  logic        RANGE,
    input  logic        TEST,
    input  logic        SCAN_CLK,
    input  logic        SCAN_EN,
    input  logic        SCAN_IN,
    output logic [62:0] UNIT_P,
    output logic [62:0] UNIT_N,
    output logic [3:0]  TAP_P,
    output logic [3:0]  TAP_N,
    output logic        DONE,
    output logic [9:0]  DOUT,
    output logic        SCAN_OUT
);

    localparam int UNITS = 63;
    localparam int CHAIN = 2 * UNITS * 3;

    // Map entries
    localparam logic [2:0] PARKED = 3'd6;
    localparam logic [2:0] TESTED = 3'd7;

    // Reset map of one side, unit 62 first: group 0, 1, 2, 3, 4, then units 31 to 0 in group 5
    localparam logic [3*UNITS-1:0] RESET_SIDE = {3'd0, {2{3'd1}}, {4{3'd2}}, {8{3'd3}}, {16{3'd4}}, {32{3'd5}}};
    localparam logic [CHAIN-1:0] RESET_MAP = {RESET_SIDE, RESET_SIDE};

    // Scan chain of group assignments
    logic [CHAIN-1:0] chain;

    always_ff @(posedge SCAN_CLK or negedge RST_N) begin
        if (!RST_N)
            chain <= RESET_MAP;
        else if (SCAN_EN)
            chain <= {chain[CHAIN-2:0], SCAN_IN};
    end

    assign SCAN_OUT = chain[CHAIN-1];

    // Sequencer
    // TRACK clears the step count, so the array sits at the sampling state while tracking.
    logic       clear;
    logic       step_clock;
    logic [3:0] step;
    logic [9:0] kept;
    logic       parked;
    logic       dummy;
    logic       deciding;
    logic       last;
    logic [3:0] trial;
    logic [9:0] code;

    assign clear      = TRACK | ~RST_N;
    assign step_clock = READY | FORCE;
    assign parked     = RANGE | TEST;

    // Find the trial bit of this step
    always_comb begin
        dummy    = TEST && step == 4'd0;
        deciding = !DONE && !dummy;
        if (TEST)
            trial = (step == 4'd0) ? 4'd8 : 4'd9 - step;
        else if (RANGE)
            trial = 4'd8 - step;
        else
            trial = 4'd9 - step;
        last = deciding && trial == 4'd0;
    end

    // Build the applied code
    always_comb begin
        for (int bit_index = 0; bit_index < 10; bit_index++) begin
            if (DONE || bit_index > trial)
                code[bit_index] = kept[bit_index];
            else
                code[bit_index] = (bit_index == trial);
        end
        if (parked)
            code[9] = 1'b1;
    end

    always_ff @(posedge step_clock or posedge clear) begin
        if (clear) begin
            step <= 4'd0;
            kept <= 10'd0;
        end else if (!DONE) begin
            step <= step + 4'd1;
            if (deciding)
                kept[trial] <= DEC;
        end
    end

    always_ff @(posedge step_clock or posedge clear) begin
        if (clear)
            DONE <= 1'b0;
        else if (last)
            DONE <= 1'b1;
    end

    // Output register
    logic [9:0] final_code;

    always_comb begin
        final_code    = code;
        final_code[0] = DEC;
    end

    always_ff @(posedge step_clock or negedge RST_N) begin
        if (!RST_N)
            DOUT <= 10'd0;
        else if (last)
            DOUT <= parked ? 10'd256 + {1'b0, final_code[8:0]} : final_code;
    end

    // Drive the unit lines
    // A test unit leaves its 1 level at the first step of a TEST conversion and keeps its 0 level to the end.
    logic stepped;

    assign stepped = TEST && (step != 4'd0 || DONE);

    function automatic logic follow(input logic [2:0] entry, input logic [9:0] applied, input logic moved);
        if (entry == PARKED)
            return 1'b1;
        else if (entry == TESTED)
            return !moved;
        else
            return applied[4 + entry];
    endfunction

    // Each line drives the gate of its unit's own inverter, so a line is low where the unit's
    // bottom plate is to stand at VREFP. While SCAN_EN is high the P side stands at VREFP and
    // the N side at VREFN, so that shifting the map moves no bottom plate.
    always_comb begin
        for (int unit = 0; unit < UNITS; unit++) begin
            UNIT_P[unit] = !SCAN_EN & follow(chain[3*unit +: 3], code, stepped);
            UNIT_N[unit] = SCAN_EN | !follow(chain[3*(UNITS+unit) +: 3], code, stepped);
        end
    end

    assign TAP_P = ~code[3:0];
    assign TAP_N = code[3:0];

endmodule
