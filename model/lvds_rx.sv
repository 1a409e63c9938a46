`timescale 1ns/1fs

// PARAMS is untyped because Icarus 13 cannot set a string-typed parameter from another parameter
module lvds_rx #(
    parameter PARAMS = ""
) (
    input  real  VDD,
    input  real  VSS,
    input  real  INP,
    input  real  INN,
    input  real  IBIAS,
    output logic OUT
);
    localparam int POINTS = 5;
    localparam int AMPLITUDES = 2;
    localparam real SUPPLY_LOW = 3.0;
    localparam real SUPPLY_HIGH = 3.6;
    localparam real IBIAS_LOW = 25e-6;
    localparam real CM_TOLERANCE = 10e-3;

    // an edge less than the 1 fs precision away is taken at once, because its wait could round to zero
    localparam real FS = 1e-6;

    // rows of the fit in the order of the keys' names in read_params
    typedef enum logic [2:0] {
        CM_V, VID_V, RISE_SMALL_NS, FALL_SMALL_NS, RISE_LARGE_NS, FALL_LARGE_NS, OFFSET_MV
    } key_t;
    localparam int KEYS = 7;

    string corner;
    real fit[KEYS][POINTS];
    real offset_lowest, offset_highest;

    logic target = 1'bx;
    bit pending;
    real due;
    int cm_side;
    bit supply_warned;
    bit powered = 1;
    real vdd_seen, vss_seen, inp_seen, inn_seen, ibias_seen;

    // edge in flight
    real edge_time, amplitude, delay_small, delay_large;

    // piecewise linear on cm, held at the end points
    function automatic real on_cm(input key_t key, input real cm);
        int k;
        real weight;

        k = 0;
        while (k < POINTS - 2 && cm > fit[CM_V][k + 1])
            k++;
        weight = (cm - fit[CM_V][k]) / (fit[CM_V][k + 1] - fit[CM_V][k]);
        weight = weight < 0 ? 0 : weight > 1 ? 1 : weight;
        return fit[key][k] + weight * (fit[key][k + 1] - fit[key][k]);
    endfunction

    // linear on the amplitude between the two fitted ones, held outside them
    function automatic real on_amplitude(input real magnitude);
        real weight;

        weight = (magnitude - fit[VID_V][0]) / (fit[VID_V][1] - fit[VID_V][0]);
        weight = weight < 0 ? 0 : weight > 1 ? 1 : weight;
        return delay_small + weight * (delay_large - delay_small);
    endfunction

    // once for every excursion, below or above the fit
    task automatic check_cm(input real cm);
        int side;

        side = cm < fit[CM_V][0] - CM_TOLERANCE ? -1 : cm > fit[CM_V][POINTS - 1] + CM_TOLERANCE ? 1 : 0;
        if (side != 0 && side != cm_side)
            $warning("lvds_rx: common mode %.3f V is outside the fitted %.3f to %.3f V, end point values used",
                cm, fit[CM_V][0], fit[CM_V][POINTS - 1]);
        cm_side = side;
    endtask

    // once for every loss and return, because Verilator reads the unknown output as 0
    task automatic check_power(input real supply, input bit low_supply, input bit low_bias);
        if ((low_supply || low_bias) && powered) begin
            if (low_supply && low_bias)
                $warning("lvds_rx: supply %.3f V is below %.1f V and IBIAS %.1f uA below %.0f uA, output unknown",
                    supply, SUPPLY_LOW, IBIAS * 1e6, IBIAS_LOW * 1e6);
            else if (low_supply)
                $warning("lvds_rx: supply %.3f V is below %.1f V, output unknown", supply, SUPPLY_LOW);
            else
                $warning("lvds_rx: IBIAS %.1f uA is below %.0f uA, output unknown", IBIAS * 1e6,
                    IBIAS_LOW * 1e6);
        end else if (!(low_supply || low_bias) && !powered) begin
            $warning("lvds_rx: supply %.3f V and IBIAS %.1f uA are back in range", supply, IBIAS * 1e6);
        end
        powered = !(low_supply || low_bias);
    endtask

    task automatic follow_inputs;
        real supply, cm, differential, magnitude;
        logic decision;

        vdd_seen = VDD;
        vss_seen = VSS;
        inp_seen = INP;
        inn_seen = INN;
        ibias_seen = IBIAS;

        supply = VDD - VSS;
        if (supply > SUPPLY_HIGH && !supply_warned) begin
            $warning("lvds_rx: supply %.3f V is above %.1f V", supply, SUPPLY_HIGH);
            supply_warned = 1;
        end

        check_power(supply, supply < SUPPLY_LOW, IBIAS < IBIAS_LOW);
        if (!powered) begin
            OUT = 1'bx;
            target = 1'bx;
            pending = 0;
            return;
        end

        // the offset stays within its fitted values, so it is only interpolated for an input inside their
        // band, which takes about a third off the run time of a replay
        cm = (INP + INN) / 2 - VSS;
        differential = INP - INN;
        magnitude = differential < 0 ? -differential : differential;
        if (differential > offset_highest)
            decision = 1;
        else if (differential <= offset_lowest)
            decision = 0;
        else
            decision = differential > on_cm(OFFSET_MV, cm) * 1e-3;

        // a growing amplitude re-times the edge in flight
        if (decision === target) begin
            if (pending && magnitude > amplitude) begin
                amplitude = magnitude;
                due = edge_time + on_amplitude(amplitude);
            end
            return;
        end
        check_cm(cm);

        // a pulse shorter than the delay cancels the edge in flight and is lost with it
        if (pending) begin
            pending = 0;
            target = OUT;
        end

        // the common mode is held from the decision, the amplitude grows until the edge is taken
        if (decision !== target) begin
            target = decision;
            edge_time = $realtime;
            amplitude = magnitude;
            if (decision) begin
                delay_small = on_cm(RISE_SMALL_NS, cm);
                delay_large = on_cm(RISE_LARGE_NS, cm);
            end else begin
                delay_small = on_cm(FALL_SMALL_NS, cm);
                delay_large = on_cm(FALL_LARGE_NS, cm);
            end
            due = edge_time + on_amplitude(amplitude);
            pending = 1;
        end
    endtask

    initial begin
        read_params();

        // look at the inputs after the bench has set them at time 0, to avoid a false loss of supply
        #0;

        forever begin
            follow_inputs();

            if (pending && due - $realtime < FS) begin
                OUT = target;
                pending = 0;
            end

            // a change made before the branch of the fork starts escapes an event control, not a level wait
            if (pending) begin
                fork
                    // the wait is never zero, because an edge due within 1 fs was taken above
                    /* verilator lint_off ZERODLY */
                    #(due - $realtime);
                    /* verilator lint_on ZERODLY */
                    wait (VDD != vdd_seen || VSS != vss_seen || INP != inp_seen || INN != inn_seen
                        || IBIAS != ibias_seen);
                join_any
                disable fork;
            end else begin
                @(VDD, VSS, INP, INN, IBIAS);
            end
        end
    end

    // parameter file
    string words[$];

    // space and every control character split words, the carriage return of a DOS line included
    task automatic split(input string line);
        int start;

        words.delete();
        start = -1;
        for (int i = 0; i <= line.len(); i++) begin
            if (i == line.len() || line[i] <= 8'd32) begin
                if (start >= 0)
                    words.push_back(line.substr(start, i - 1));
                start = -1;
            end else if (start < 0) begin
                start = i;
            end
        end
    endtask

    task automatic read_params;
        string path, line, name;
        string names[KEYS];
        int counts[KEYS];
        int file, line_number, key;
        bit found[KEYS];
        bit corner_found;
        real value;
        string next;

        names = '{"cm_v", "vid_v", "rise_small_ns", "fall_small_ns", "rise_large_ns", "fall_large_ns",
            "offset_mv"};
        counts = '{POINTS, AMPLITUDES, POINTS, POINTS, POINTS, POINTS, POINTS};

        // the instance's own file first, then the plusarg, then the working folder
        path = PARAMS;
        if (path == "" && !$value$plusargs("lvds_rx_params=%s", path))
            path = "lvds_rx_params.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "%s: file not found", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;

            // a blank line counts as a comment
            split(line);
            name = "#";
            if (words.size() > 0)
                name = words[0];

            if (name == "corner") begin
                if (corner_found)
                    $fatal(1, "%s: line %0d: repeated key corner", path, line_number);
                if (words.size() != 2)
                    $fatal(1, "%s: line %0d: corner takes one word, found %0d", path, line_number,
                        words.size() - 1);
                corner = words[1];
                corner_found = 1;
            end else if (name[0] != "#") begin
                key = -1;
                for (int k = 0; k < KEYS; k++)
                    if (name == names[k])
                        key = k;
                if (key < 0)
                    $fatal(1, "%s: line %0d: unknown key \"%s\"", path, line_number, name);
                if (found[key])
                    $fatal(1, "%s: line %0d: repeated key %s", path, line_number, name);
                if (words.size() != counts[key] + 1)
                    $fatal(1, "%s: line %0d: %s takes %0d numbers, found %0d", path, line_number, name,
                        counts[key], words.size() - 1);

                // %f stops at the first character it cannot take, so the sentinel must be the next word
                for (int i = 0; i < counts[key]; i++) begin
                    if ($sscanf({words[i + 1], " end"}, "%f %s", value, next) != 2 || next != "end")
                        $fatal(1, "%s: line %0d: \"%s\" is not a number", path, line_number, words[i + 1]);
                    fit[key][i] = value;
                end
                found[key] = 1;
            end
        end
        $fclose(file);

        if (!corner_found)
            $fatal(1, "%s: missing key corner", path);
        for (int k = 0; k < KEYS; k++)
            if (!found[k])
                $fatal(1, "%s: missing key %s", path, names[k]);

        for (int i = 1; i < POINTS; i++)
            if (fit[CM_V][i] <= fit[CM_V][i - 1])
                $fatal(1, "%s: cm_v is not strictly increasing at %g V", path, fit[CM_V][i]);
        if (fit[VID_V][1] <= fit[VID_V][0])
            $fatal(1, "%s: vid_v is not strictly increasing at %g V", path, fit[VID_V][1]);
        if (fit[VID_V][0] <= 0)
            $fatal(1, "%s: vid_v is not positive at %g V", path, fit[VID_V][0]);
        for (int k = int'(RISE_SMALL_NS); k <= int'(FALL_LARGE_NS); k++)
            for (int i = 0; i < POINTS; i++)
                if (fit[k][i] <= 0)
                    $fatal(1, "%s: %s at %g V is not positive (%g ns)", path, names[k], fit[CM_V][i],
                        fit[k][i]);

        offset_lowest = fit[OFFSET_MV][0];
        offset_highest = fit[OFFSET_MV][0];
        for (int i = 1; i < POINTS; i++) begin
            if (fit[OFFSET_MV][i] < offset_lowest)
                offset_lowest = fit[OFFSET_MV][i];
            if (fit[OFFSET_MV][i] > offset_highest)
                offset_highest = fit[OFFSET_MV][i];
        end
        offset_lowest = offset_lowest * 1e-3;
        offset_highest = offset_highest * 1e-3;

        $display("lvds_rx: corner %s from %s", corner, path);
    endtask
endmodule
