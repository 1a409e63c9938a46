`timescale 1ns/1fs

module lvds_rx_replay;
    localparam real STEP = 1e-3;

    real vdd, vss, inp, inn, ibias;
    logic out;
    int edges;

    lvds_rx receiver (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .IBIAS(ibias), .OUT(out)
    );

    real times[$], inp_samples[$], inn_samples[$];

    always @(out)
        $fdisplay(edges, "%.6f %b", $realtime, out);

    // nothing above a space
    function automatic bit is_blank(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] > 8'd32)
                return 0;
        return 1;
    endfunction

    // the sentinel word must follow the numbers, so nothing else trails them
    task automatic read_wave(input string path);
        int file, line_number;
        string line, next;
        real time_ns, vinp, vinn;

        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: file not found", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            if (is_blank(line))
                continue;
            if ($sscanf({line, " end"}, "%f %f %f %s", time_ns, vinp, vinn, next) != 4 || next != "end")
                $fatal(1, "%s: line %0d: expected three numbers, time_ns vinp vinn", path, line_number);
            if (times.size() == 0 && time_ns < 0)
                $fatal(1, "%s: line %0d: time %g ns is before 0", path, line_number, time_ns);
            if (times.size() > 0 && time_ns < times[$])
                $fatal(1, "%s: line %0d: time %g ns goes back from %g ns", path, line_number, time_ns,
                    times[$]);

            // two samples printed at the same femtosecond make a step, so the later one replaces the earlier
            if (times.size() > 0 && time_ns == times[$]) begin
                void'(times.pop_back());
                void'(inp_samples.pop_back());
                void'(inn_samples.pop_back());
            end
            times.push_back(time_ns);
            inp_samples.push_back(vinp);
            inn_samples.push_back(vinn);
        end
        $fclose(file);

        if (times.size() < 2)
            $fatal(1, "%s: fewer than 2 samples", path);
    endtask

    initial begin
        string wave_path, edges_path, vdd_text, next;
        real now, start_time, end_time, start_inp, start_inn, slope_inp, slope_inn;
        int segment;

        if (!$value$plusargs("wave=%s", wave_path))
            $fatal(1, "lvds_rx_replay: +wave=PATH is missing");
        if (!$value$plusargs("edges=%s", edges_path))
            $fatal(1, "lvds_rx_replay: +edges=PATH is missing");
        if (!$value$plusargs("vdd=%s", vdd_text))
            $fatal(1, "lvds_rx_replay: +vdd=VOLTS is missing");
        if ($sscanf({vdd_text, " end"}, "%f %s", vdd, next) != 2 || next != "end")
            $fatal(1, "lvds_rx_replay: +vdd=%s is not a number", vdd_text);

        read_wave(wave_path);
        edges = $fopen(edges_path, "w");
        if (edges == 0)
            $fatal(1, "%s: cannot be written", edges_path);

        vss = 0.0;
        ibias = 50e-6;
        inp = inp_samples[0];
        inn = inn_samples[0];
        #(times[0]);

        // linear between the samples on the 1 ps grid, then the last sample itself
        segment = -1;
        while ($realtime + STEP < times[$]) begin
            #(STEP);
            now = $realtime;

            // scalars of the current segment, because indexing a queue is slow in Icarus
            while (segment < 0 || end_time < now) begin
                segment++;
                start_time = times[segment];
                end_time = times[segment + 1];
                start_inp = inp_samples[segment];
                start_inn = inn_samples[segment];
                slope_inp = (inp_samples[segment + 1] - start_inp) / (end_time - start_time);
                slope_inn = (inn_samples[segment + 1] - start_inn) / (end_time - start_time);
            end

            inp = start_inp + slope_inp * (now - start_time);
            inn = start_inn + slope_inn * (now - start_time);
        end
        #(times[$] - $realtime);
        inp = inp_samples[$];
        inn = inn_samples[$];

        $fclose(edges);
        $finish;
    end
endmodule
