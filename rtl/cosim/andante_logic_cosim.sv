// Co-simulation view of the SAR logic

`timescale 1ns/100ps

// A precision of 100 ps lets ngspice step back less than that without the shim reporting a time reversal.

// The Icarus shim of ngspice carries at most 32 bits a port, so the 63-bit unit vectors are split here.
module andante_logic_cosim (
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
    output logic [31:0] UNIT_P_LOW,
    output logic [30:0] UNIT_P_HIGH,
    output logic [31:0] UNIT_N_LOW,
    output logic [30:0] UNIT_N_HIGH,
    output logic [3:0]  TAP_P,
    output logic [3:0]  TAP_N,
    output logic        DONE,
    output logic [9:0]  DOUT,
    output logic        SCAN_OUT
);

    // Hold each input through the bridge's unknown band (held_inputs.sv)
    logic [9:0] held;

    held_inputs #(.WIDTH(10)) hold (
        .pins({RST_N, TRACK, READY, FORCE, DEC, RANGE, TEST, SCAN_CLK, SCAN_EN, SCAN_IN}),
        .held(held)
    );

    andante_logic core (
        .RST_N(held[9]), .TRACK(held[8]), .READY(held[7]), .FORCE(held[6]), .DEC(held[5]),
        .RANGE(held[4]), .TEST(held[3]), .SCAN_CLK(held[2]), .SCAN_EN(held[1]), .SCAN_IN(held[0]),
        .UNIT_P({UNIT_P_HIGH, UNIT_P_LOW}), .UNIT_N({UNIT_N_HIGH, UNIT_N_LOW}),
        .TAP_P(TAP_P), .TAP_N(TAP_N), .DONE(DONE), .DOUT(DOUT), .SCAN_OUT(SCAN_OUT)
    );

endmodule
