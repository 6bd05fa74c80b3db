// Comparator of the andante model

`timescale 1ns/1ps

// Preamplifier and latch as one decision: the top-plate difference plus the offset and a fresh
// Gaussian draw of the input-referred noise at every clock. A difference too small to
// regenerate before the timeout leaves READY low, and the latch keeps its last decision.
module andante_comparator (
    input  real  inp,
    input  real  inn,
    input  logic ckc,
    output logic dec,
    output logic ready
);

    // volts and ns
    real offset = 0.0;
    real noise = 0.0;
    bit  noisy = 1'b1;
    real stall = 1.0e-9;
    real decide_ns = 3.0;

    // xorshift state of the noise draws
    longint unsigned state = 64'd1;

    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    // draw one standard normal value (Box-Muller)
    function automatic real normal();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    function automatic void reseed(input longint unsigned seed);
        state = seed * 64'h9E3779B97F4A7C15 + 64'd1;
        if (state == 64'd0)
            state = 64'd1;
        void'(uniform());
    endfunction

    real difference;

    initial begin
        dec = 1'b0;
        ready = 1'b0;
    end

    always @(posedge ckc) begin
        difference = inp - inn + offset;
        if (noisy && noise > 0.0)
            difference += noise * normal();
        if (difference > stall || difference < -stall) begin
            #(decide_ns);
            if (ckc) begin
                dec = difference > 0.0;
                ready = 1'b1;
            end
        end
    end

    always @(negedge ckc)
        ready = 1'b0;

endmodule
