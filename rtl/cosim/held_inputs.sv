// Inputs of a co-simulated logic held through the bridges' unknown band

`timescale 1ns/100ps

// The bridge reports x between its thresholds, and Icarus takes 0 to x and x to 1 as two rising
// edges, so every input keeps its last known level there, as a receiver with hysteresis would.
// The shim sets the inputs before any process starts, so the process also runs once at time
// zero: one that only waited for a change would hold x, and keep the flops out of reset, until
// the first input moved.
module held_inputs #(
    parameter int WIDTH = 1
) (
    input  logic [WIDTH-1:0] pins,
    output logic [WIDTH-1:0] held
);

    always begin
        for (int index = 0; index < WIDTH; index++)
            if (pins[index] === 1'b0 || pins[index] === 1'b1)
                held[index] = pins[index];
        @(pins);
    end

endmodule
