// Real-number model of the andante ADC

`timescale 1ns/1ps

// The macro's pins, with the inputs as real volts. The SAR logic is the RTL itself.
module andante_model (
    input  real        VINP,
    input  real        VINN,
    input  logic       CLK,
    input  logic       RST_N,
    input  logic       RANGE,
    input  logic       TEST,
    input  logic [1:0] DELAY,
    input  logic       SCAN_CLK,
    input  logic       SCAN_EN,
    input  logic       SCAN_IN,
    output logic [9:0] DOUT,
    output logic       DONE,
    output logic       SCAN_OUT
);

    logic        track;
    logic        ready;
    logic        force_step;
    logic        dec;
    logic        ckc;
    logic [62:0] unit_p;
    logic [62:0] unit_n;
    logic [3:0]  tap_p;
    logic [3:0]  tap_n;
    real         top_p;
    real         top_n;

    // switches track while CLK is high, and stay off in reset
    assign track = CLK & RST_N;

    andante_logic logic_core (
        .RST_N(RST_N), .TRACK(track), .READY(ready), .FORCE(force_step), .DEC(dec),
        .RANGE(RANGE), .TEST(TEST), .SCAN_CLK(SCAN_CLK), .SCAN_EN(SCAN_EN), .SCAN_IN(SCAN_IN),
        .UNIT_P(unit_p), .UNIT_N(unit_n), .TAP_P(tap_p), .TAP_N(tap_n),
        .DONE(DONE), .DOUT(DOUT), .SCAN_OUT(SCAN_OUT)
    );

    andante_side side_p (.track(track), .unit_line(unit_p), .tap(tap_p), .vin(VINP), .top(top_p));
    andante_side side_n (.track(track), .unit_line(unit_n), .tap(tap_n), .vin(VINN), .top(top_n));

    andante_comparator comparator (.inp(top_p), .inn(top_n), .ckc(ckc), .dec(dec), .ready(ready));

    andante_timer timer (
        .rst_n(RST_N), .track(track), .ready(ready), .done(DONE), .delay(DELAY),
        .ckc(ckc), .force_step(force_step)
    );

endmodule
