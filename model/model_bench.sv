// Command bench of the andante model

`timescale 1ns/1ps

// Runs the commands of a job file (+jobs=FILE) on the model and writes what they measure
// (+out=FILE). Inputs are differential volts about a 0.6 V common mode.
module model_bench;

    localparam int CHAIN = 378;
    localparam real COMMON = 0.6;
    localparam real BOLTZMANN = 1.380649e-23;

    real  vinp = COMMON;
    real  vinn = COMMON;
    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic range_pin = 1'b0;
    logic test_pin = 1'b0;
    logic [1:0] delay_pin = 2'd0;
    logic scan_clk = 1'b0;
    logic scan_en = 1'b0;
    logic scan_in = 1'b0;
    logic [9:0] dout;
    logic done;
    logic scan_out;

    andante_model dut (
        .VINP(vinp), .VINN(vinn), .CLK(clk), .RST_N(rst_n), .RANGE(range_pin), .TEST(test_pin),
        .DELAY(delay_pin), .SCAN_CLK(scan_clk), .SCAN_EN(scan_en), .SCAN_IN(scan_in),
        .DOUT(dout), .DONE(done), .SCAN_OUT(scan_out)
    );

    int  out;
    bit  noisy = 1'b0;
    real sampled_sigma = 0.0;
    longint unsigned state = 64'd7;

    // draw the sampled thermal noise of each side (xorshift and Box-Muller)
    function automatic real uniform();
        state ^= state << 13;
        state ^= state >> 7;
        state ^= state << 17;
        return (real'(state >> 11) + 0.5) / 9007199254740992.0;
    endfunction

    function automatic real normal();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    // fail loudly: a bench that cannot read its job must not print figures
    task automatic stop_with(input string message);
        $display("model_bench: %s", message);
        $fatal(1, message);
    endtask

    // load the block parameters of one draw
    task automatic load_parameters(input string path);
        int file;
        int count;
        int index;
        int loaded;
        string name;
        real value;
        real temperature;
        bit temperature_given;
        string line;
        temperature = 27.0;
        temperature_given = 0;
        loaded = 0;
        file = $fopen(path, "r");
        if (file == 0)
            stop_with({"cannot open ", path});
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count <= 0 || line.len() < 2 || line[0] == "#")
                continue;
            // the corner's name, the one value that is not a number
            if (line.len() > 7 && line.substr(0, 6) == "corner ")
                continue;
            count = $sscanf(line, "%s %f", name, value);
            if (count != 2)
                stop_with({"unparsed line in ", path, ": ", line});
            loaded++;
            if ($sscanf(name, "unit_P_%d", index) == 1)
                dut.side_p.capacitance[index] = value;
            else if ($sscanf(name, "unit_N_%d", index) == 1)
                dut.side_n.capacitance[index] = value;
            else if ($sscanf(name, "ladder_P_%d", index) == 1)
                dut.side_p.ladder_charge[index] = value;
            else if ($sscanf(name, "ladder_N_%d", index) == 1)
                dut.side_n.ladder_charge[index] = value;
            else if (name == "ladder_P_cap_ff")
                dut.side_p.ladder_capacitance = value;
            else if (name == "ladder_N_cap_ff")
                dut.side_n.ladder_capacitance = value;
            else if (name == "parasitic_ff") begin
                dut.side_p.parasitic = value;
                dut.side_n.parasitic = value;
            end else if (name == "vref_v") begin
                dut.side_p.vref = value;
                dut.side_n.vref = value;
            end else if (name == "comparator_noise_v")
                dut.comparator.noise = value;
            else if (name == "comparator_offset_v")
                dut.comparator.offset = value;
            else if (name == "temperature_c") begin
                temperature = value;
                temperature_given = 1;
            end
            else
                loaded--;
        end
        $fclose(file);
        // 126 units, 32 ladder charges, 2 ladder units, parasitic, vref, noise, offset; the
        // temperature, for the sampled kT/C noise, is optional and else 27 C
        if (loaded - (temperature_given ? 1 : 0) < 164)
            stop_with($sformatf("%s holds %0d of the 164 model parameters", path, loaded - (temperature_given ? 1 : 0)));
        sampled_sigma = $sqrt(BOLTZMANN * (temperature + 273.15) / (dut.side_p.total_capacitance() * 1.0e-15));
    endtask

    // shift a map in through the scan pins, first bit of the file first
    task automatic scan_map(input string path);
        int file;
        int count;
        string line;
        string bits;
        bits = "";
        file = $fopen(path, "r");
        if (file == 0)
            stop_with({"cannot open ", path});
        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count > 0 && line[0] != "#")
                bits = {bits, line};
        end
        $fclose(file);
        if (bits.len() < CHAIN)
            stop_with($sformatf("%s holds %0d bits, not %0d", path, bits.len(), CHAIN));
        scan_en = 1'b1;
        #5;
        for (int index = 0; index < CHAIN; index++) begin
            if (bits[index] != "0" && bits[index] != "1")
                stop_with({"not a bit in ", path});
            scan_in = bits[index] == "1";
            #2.5 scan_clk = 1'b1;
            #2.5 scan_clk = 1'b0;
        end
        #5 scan_en = 1'b0;
        #5;
    endtask

    // one conversion: 250 ns of tracking, then up to 750 ns for the decisions
    task automatic convert(input real difference, output int code);
        real noise_p;
        real noise_n;
        noise_p = noisy ? sampled_sigma * normal() : 0.0;
        noise_n = noisy ? sampled_sigma * normal() : 0.0;
        vinp = COMMON + difference / 2.0 + noise_p;
        vinn = COMMON - difference / 2.0 + noise_n;
        clk = 1'b1;
        #250 clk = 1'b0;
        fork
            wait (done === 1'b1);
            #740;
        join_any
        disable fork;
        #5;
        code = dout;
        #5;
    endtask

    // find every code transition of the present range by bisection, noise off
    task automatic transitions(input real lsb);
        int first;
        int last;
        int code;
        real low;
        real high;
        real middle;
        real previous;
        first = range_pin ? 257 : 1;
        last = range_pin ? 767 : 1023;
        previous = (range_pin ? -300.0 : -560.0) * lsb;
        for (int wanted = first; wanted <= last; wanted++) begin
            low = previous - 0.001 * lsb;
            high = low + 4.0 * lsb;
            convert(high, code);
            while (code < wanted) begin
                low = high;
                high = high + 4.0 * lsb;
                if (high > 600.0 * lsb)
                    stop_with($sformatf("no transition into code %0d", wanted));
                convert(high, code);
            end
            for (int step = 0; step < 12; step++) begin
                middle = 0.5 * (low + high);
                convert(middle, code);
                if (code < wanted)
                    low = middle;
                else
                    high = middle;
            end
            previous = high;
            $fdisplay(out, "transition %0d %.9e", wanted, high);
        end
    endtask

    initial begin
        string jobs;
        string output_path;
        string line;
        string command;
        string argument;
        int file;
        int count;
        int code;
        int total;
        int repeat_count;
        int points;
        real value;
        real step;
        real amplitude;
        real cycles;
        real lsb;
        real sum;

        if (!$value$plusargs("jobs=%s", jobs) || !$value$plusargs("out=%s", output_path))
            stop_with("usage: +jobs=FILE +out=FILE");
        file = $fopen(jobs, "r");
        if (file == 0)
            stop_with({"cannot open ", jobs});
        out = $fopen(output_path, "w");
        if (out == 0)
            stop_with({"cannot write ", output_path});
        lsb = 1.2 / 512.0;
        dut.comparator.noisy = noisy;

        // pulse the reset, as the MCU does after the supplies
        #1 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        #100;

        while (!$feof(file)) begin
            line = "";
            count = $fgets(line, file);
            if (count <= 0 || line.len() < 2 || line[0] == "#")
                continue;
            count = $sscanf(line, "%s", command);
            if (command == "params") begin
                if ($sscanf(line, "%s %s", command, argument) != 2)
                    stop_with({"params needs a file: ", line});
                load_parameters(argument);
                $fdisplay(out, "params %s", argument);
            end else if (command == "seed") begin
                if ($sscanf(line, "%s %d", command, total) != 2)
                    stop_with({"seed needs a number: ", line});
                dut.comparator.reseed(longint'(total));
                state = 64'd7 + 64'd2654435761 * longint'(total);
            end else if (command == "noise") begin
                if ($sscanf(line, "%s %d", command, total) != 2)
                    stop_with({"noise needs 0 or 1: ", line});
                noisy = total != 0;
                dut.comparator.noisy = noisy;
            end else if (command == "comparator_noise") begin
                if ($sscanf(line, "%s %f", command, value) != 2)
                    stop_with({"comparator_noise needs volts: ", line});
                dut.comparator.noise = value;
            end else if (command == "range") begin
                if ($sscanf(line, "%s %d", command, total) != 2)
                    stop_with({"range needs 0 or 1: ", line});
                range_pin = total != 0;
            end else if (command == "test") begin
                if ($sscanf(line, "%s %d", command, total) != 2)
                    stop_with({"test needs 0 or 1: ", line});
                test_pin = total != 0;
            end else if (command == "map") begin
                if ($sscanf(line, "%s %s", command, argument) != 2)
                    stop_with({"map needs a file: ", line});
                scan_map(argument);
            end else if (command == "reset") begin
                rst_n = 1'b0;
                #100 rst_n = 1'b1;
                #100;
            end else if (command == "convert") begin
                if ($sscanf(line, "%s %f", command, value) != 2)
                    stop_with({"convert needs volts: ", line});
                convert(value, code);
                $fdisplay(out, "code %0d", code);
            end else if (command == "sweep") begin
                // mean code over a uniform sweep of the input, repeated
                if ($sscanf(line, "%s %f %f %d %d", command, value, step, points, repeat_count) != 5)
                    stop_with({"sweep needs start, step, points and repeats: ", line});
                total = 0;
                for (int pass = 0; pass < repeat_count; pass++) begin
                    sum = 0.0;
                    for (int point = 0; point < points; point++) begin
                        convert(value + point * step, code);
                        sum += code;
                    end
                    $fdisplay(out, "pass %.9f", sum / points);
                    total += 1;
                end
                $fdisplay(out, "sweep %0d", total);
            end else if (command == "transitions") begin
                transitions(lsb);
            end else if (command == "sine") begin
                // coherent sine, one code a sample period
                if ($sscanf(line, "%s %d %f %f", command, points, cycles, amplitude) != 4)
                    stop_with({"sine needs points, cycles and amplitude: ", line});
                for (int point = 0; point < points; point++) begin
                    convert(amplitude * $sin(6.283185307179586 * cycles * point / points), code);
                    $fdisplay(out, "sine %0d", code);
                end
            end else begin
                stop_with({"unknown command: ", line});
            end
        end
        $fclose(file);
        $fdisplay(out, "end");
        $fclose(out);
        $finish;
    end

endmodule
