// Timing loop of the andante model

`timescale 1ns/1ps

// Starts the first decision one settling delay after the sample edge and each later one a
// settling delay after READY falls. A decision that brings no READY within the timeout is
// forced, and FORCE steps the logic in its place.
module andante_timer (
    input  logic       rst_n,
    input  logic       track,
    input  logic       ready,
    input  logic       done,
    input  logic [1:0] delay,
    output logic       ckc,
    output logic       force_step
);

    // settling delays of the four settings and the timeout, ns
    real settle [0:3] = '{20.0, 30.0, 40.0, 50.0};
    real timeout_ns = 30.0;

    function automatic logic running();
        return rst_n && !track && !done;
    endfunction

    initial begin
        ckc = 1'b0;
        force_step = 1'b0;
        forever begin
            @(negedge track);
            #(settle[delay]);
            while (running()) begin
                // clock a decision and wait for READY or the timeout
                ckc = 1'b1;
                fork
                    @(posedge ready);
                    #(timeout_ns);
                join_any
                disable fork;
                if (ready) begin
                    #1 ckc = 1'b0;
                end else begin
                    force_step = 1'b1;
                    #1 ckc = 1'b0;
                    #2 force_step = 1'b0;
                end
                #(settle[delay]);
            end
            ckc = 1'b0;
        end
    end

endmodule
