// DAC side of the andante model

`timescale 1ns/1ps

// Top-plate charge balance of one side. The bottom plates and the ladder tap push charge onto
// the top plate, which the parasitic and every unit share once the switch has opened.
module andante_side (
    input  logic        track,
    input  logic [62:0] unit_line,
    input  logic [3:0]  tap,
    input  real         vin,
    output real         top
);

    localparam int UNITS = 63;

    // capacitances in fF, charges in fC, volts
    real capacitance [0:UNITS-1];
    real ladder_charge [0:15];
    real ladder_capacitance;
    real parasitic;
    real vref;

    real total;
    real sampled_top;
    real sampled_charge;

    // a high line puts its unit's bottom plate at VREFN, a low one at VREFP
    function automatic real bottom_charge();
        real charge;
        charge = ladder_charge[tap];
        for (int unit = 0; unit < UNITS; unit++)
            if (!unit_line[unit])
                charge += capacitance[unit] * vref;
        return charge;
    endfunction

    function automatic real total_capacitance();
        real sum;
        sum = ladder_capacitance + parasitic;
        for (int unit = 0; unit < UNITS; unit++)
            sum += capacitance[unit];
        return sum;
    endfunction

    // hold the sampled charge while tracking, and share what the bottom plates move afterwards
    always @(track or unit_line or tap or vin) begin
        if (track) begin
            total = total_capacitance();
            sampled_top = vin;
            sampled_charge = bottom_charge();
            top = vin;
        end else begin
            top = sampled_top + (bottom_charge() - sampled_charge) / total;
        end
    end

endmodule
