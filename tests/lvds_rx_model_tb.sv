`timescale 1ns/1fs

module lvds_rx_model_tb #(
    parameter string PINNED = ""
);
    localparam real FS = 1e-6;
    localparam real SETTLE = 5.0;

    real vdd, vss, inp, inn, ibias;
    logic out;

    lvds_rx receiver (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .IBIAS(ibias), .OUT(out)
    );

    // second receiver with its own file, only in a build that names one
    real pinned_vdd = 3.3, pinned_vss = 0.0, pinned_ibias = 50e-6;
    real pinned_inp = 1.15, pinned_inn = 1.25;
    logic pinned_out;

    if (PINNED != "") begin : pinned_receiver
        lvds_rx #(.PARAMS(PINNED)) receiver (
            .VDD(pinned_vdd), .VSS(pinned_vss), .INP(pinned_inp), .INN(pinned_inn), .IBIAS(pinned_ibias),
            .OUT(pinned_out)
        );
    end

    // the fit of tests/cases/model_fit/lvds_rx_params.txt
    real cm_v[5], rise_small_ns[5], fall_small_ns[5], rise_large_ns[5], fall_large_ns[5];

    real changed_at, pinned_changed_at;
    int changes, pinned_changes, checks, failures;

    always @(out) begin
        changed_at = $realtime;
        changes++;
    end

    always @(pinned_out) begin
        pinned_changed_at = $realtime;
        pinned_changes++;
    end

    // common mode above VSS and differential input, in V
    task automatic drive(input real cm, input real differential);
        inp = vss + cm + differential / 2;
        inn = vss + cm - differential / 2;
    endtask

    task automatic settle(input real cm, input real differential);
        drive(cm, differential);
        #(SETTLE);
    endtask

    task automatic report(input string label, input bit ok, input string found);
        checks++;
        if (ok) begin
            $display("%s: ok", label);
        end else begin
            failures++;
            $display("%s: FAILED, %s", label, found);
        end
    endtask

    task automatic expect_level(input string label, input logic value);
        report(label, out === value, $sformatf("out is %b", out));
    endtask

    task automatic expect_quiet(input string label, input logic value);
        report(label, changes == 0 && out === value, $sformatf("%0d changes, out is %b", changes, out));
    endtask

    // exactly one change since start, to value after delay
    task automatic expect_change(input string label, input int count, input logic level, input real taken,
            input real delay, input logic value);
        report(label, count == 1 && level === value && taken > delay - FS && taken < delay + FS,
            $sformatf("%0d changes, out is %b, last change after %.6f ns", count, level, taken));
    endtask

    task automatic expect_edge(input string label, input real start, input real delay, input logic value);
        expect_change(label, changes, out, changed_at - start, delay, value);
    endtask

    task automatic step(input string label, input real cm, input real differential, input real delay,
            input logic value);
        real start;

        changes = 0;
        start = $realtime;
        drive(cm, differential);
        #(SETTLE);
        expect_edge(label, start, delay, value);
    endtask

    task automatic fitted_points;
        for (int i = 0; i < 5; i++) begin
            settle(cm_v[i], -0.1);
            step($sformatf("rise at %.1f V, 100 mV", cm_v[i]), cm_v[i], 0.1, rise_small_ns[i], 1);
            step($sformatf("fall at %.1f V, 100 mV", cm_v[i]), cm_v[i], -0.1, fall_small_ns[i], 0);
            step($sformatf("rise at %.1f V, 350 mV", cm_v[i]), cm_v[i], 0.35, rise_large_ns[i], 1);
            step($sformatf("fall at %.1f V, 350 mV", cm_v[i]), cm_v[i], -0.35, fall_large_ns[i], 0);
        end
    endtask

    task automatic interpolation;
        step("rise at 1.2 V", 1.2, 0.1, 1.32, 1);
        step("fall at 1.2 V", 1.2, -0.1, 0.90, 0);
        step("rise at 2.0 V", 2.0, 0.1, 1.39, 1);
        step("fall at 2.0 V", 2.0, -0.1, 0.945, 0);
        step("rise at 0.45 V", 0.45, 0.1, 1.14, 1);
        step("fall at 0.45 V", 0.45, -0.1, 0.77, 0);

        vss = 0.5;
        vdd = 3.8;
        settle(1.2, -0.1);
        step("rise at 1.2 V above VSS at 0.5 V", 1.2, 0.1, 1.32, 1);
        step("fall at 1.2 V above VSS at 0.5 V", 1.2, -0.1, 0.90, 0);
    endtask

    // 200 mV is 0.4 of the way from 100 to 350 mV
    task automatic amplitude;
        settle(1.6, -0.2);
        step("rise at 1.6 V, 200 mV", 1.6, 0.2, 1.326, 1);
        step("fall at 1.6 V, 200 mV", 1.6, -0.2, 0.914, 0);
        step("rise at 1.2 V, 200 mV", 1.2, 0.2, 1.242, 1);
        step("fall at 1.2 V, 200 mV", 1.2, -0.2, 0.848, 0);
        step("rise at 1.6 V, 50 mV", 1.6, 0.05, 1.41, 1);
        step("fall at 1.6 V, 50 mV", 1.6, -0.05, 0.97, 0);
        step("rise at 1.6 V, 500 mV", 1.6, 0.5, 1.20, 1);
        step("fall at 1.6 V, 500 mV", 1.6, -0.5, 0.83, 0);
    endtask

    // supply and bias set together, then one edge expected
    task automatic power(input string label, input real next_vdd, input real next_ibias, input real delay,
            input logic value);
        real start;

        changes = 0;
        start = $realtime;
        vdd = next_vdd;
        ibias = next_ibias;
        #(SETTLE);
        expect_edge(label, start, delay, value);
    endtask

    // a second drive after the crossing, then one edge expected
    task automatic redrive(input string label, input real cm, input real differential, input real after,
            input real next_cm, input real next_differential, input real delay, input logic value);
        real start;

        changes = 0;
        start = $realtime;
        drive(cm, differential);
        #(after);
        drive(next_cm, next_differential);
        #(SETTLE);
        expect_edge(label, start, delay, value);
    endtask

    // the input crosses with 100 mV and grows or shrinks while the edge is in flight
    task automatic growth;
        real start;

        settle(1.6, -0.1);
        redrive("rise grown to 350 mV after 0.3 ns", 1.6, 0.1, 0.3, 1.6, 0.35, 1.20, 1);
        redrive("fall grown to 350 mV after 0.3 ns", 1.6, -0.1, 0.3, 1.6, -0.35, 0.83, 0);

        changes = 0;
        start = $realtime;
        drive(1.6, 0.1);
        #0.2;
        drive(1.6, 0.15);
        #0.3;
        drive(1.6, 0.2);
        #(SETTLE);
        expect_edge("rise grown to 200 mV in two steps", start, 1.326, 1);

        redrive("fall shrunk from 350 mV keeps its delay", 1.6, -0.35, 0.3, 1.6, -0.1, 0.83, 0);
        redrive("rise grown after its 100 mV delay", 1.6, 0.1, 1.5, 1.6, 0.35, 1.41, 1);
        redrive("fall taken at once when grown after its 350 mV delay", 1.6, -0.1, 0.9, 1.6, -0.35, 0.9, 0);
        redrive("rise keeps the common mode of its crossing", 1.6, 0.1, 0.3, 1.2, 0.35, 1.20, 1);
    endtask

    task automatic polarity;
        foreach (cm_v[i]) begin
            settle(cm_v[i], 0.1);
            expect_level($sformatf("INP above INN at %.1f V", cm_v[i]), 1);
            settle(cm_v[i], -0.1);
            expect_level($sformatf("INP below INN at %.1f V", cm_v[i]), 0);
        end
    endtask

    // offsets of 8, 12, 14 and 9 mV
    task automatic offset;
        real cm[4], below[4];

        cm = '{0.8, 1.2, 2.0, 2.8};
        below = '{7e-3, 11e-3, 13e-3, 8e-3};
        foreach (cm[i]) begin
            settle(cm[i], -0.1);
            settle(cm[i], below[i]);
            expect_level($sformatf("%.0f mV at %.1f V", below[i] * 1e3, cm[i]), 0);
            settle(cm[i], below[i] + 2e-3);
            expect_level($sformatf("%.0f mV at %.1f V", below[i] * 1e3 + 2, cm[i]), 1);
        end
    endtask

    task automatic supply;
        real start;

        settle(1.2, 0.1);
        changes = 0;
        start = $realtime;
        vdd = 0.0;
        #(SETTLE);
        drive(1.2, -0.1);
        #(SETTLE);
        drive(1.2, 0.1);
        #(SETTLE);
        expect_edge("x at once when VDD falls to 0 V", start, 0.0, 1'bx);

        changes = 0;
        start = $realtime;
        vdd = 3.3;
        #(1.32 - 1e-3);
        expect_level("x until the rising delay after VDD returns", 1'bx);
        #(SETTLE);
        expect_edge("rise after VDD returns", start, 1.32, 1);

        changes = 0;
        start = $realtime;
        ibias = 0.0;
        drive(1.2, -0.1);
        #(SETTLE);
        expect_edge("x at once when IBIAS falls to 0", start, 0.0, 1'bx);
        power("fall after IBIAS returns", vdd, 50e-6, 0.90, 0);

        power("x at 2.95 V of VDD", 2.95, ibias, 0.0, 1'bx);
        power("fall after VDD reaches 3.0 V", 3.0, ibias, 0.90, 0);

        power("x at 24 uA of IBIAS", vdd, 24e-6, 0.0, 1'bx);
        power("fall after IBIAS reaches 26 uA", vdd, 26e-6, 0.90, 0);

        changes = 0;
        start = $realtime;
        drive(1.2, 0.1);
        #0.5;
        vdd = 0.0;
        #(SETTLE);
        expect_edge("rise in flight dropped when VDD falls", start, 0.5, 1'bx);
        power("rise after VDD returns", 3.3, ibias, 1.32, 1);

        changes = 0;
        vdd = 3.7;
        #1;
        vdd = 3.3;
        #1;
        vdd = 3.8;
        #1;
        vdd = 3.3;
        #(SETTLE);
        expect_quiet("output held while VDD is above 3.6 V", 1);

        changes = 0;
        start = $realtime;
        vdd = 2.5;
        #1;
        ibias = 10e-6;
        #1;
        vdd = 3.3;
        #(SETTLE);
        expect_edge("x while IBIAS stays low after VDD returns", start, 0.0, 1'bx);
        power("rise after IBIAS returns", vdd, 50e-6, 1.32, 1);

        power("x when VDD and IBIAS fall together", 0.0, 0.0, 0.0, 1'bx);
        power("rise after VDD and IBIAS return together", 3.3, 50e-6, 1.32, 1);
    endtask

    task automatic outside;
        settle(3.205, -0.1);
        step("rise at 3.205 V", 3.205, 0.1, 1.19, 1);
        step("fall at 3.205 V", 3.205, -0.1, 0.77, 0);
        step("rise at 3.3 V", 3.3, 0.1, 1.19, 1);
        step("fall at 3.3 V", 3.3, -0.1, 0.77, 0);
        step("rise at 1.2 V", 1.2, 0.1, 1.32, 1);
        step("fall at 1.2 V", 1.2, -0.1, 0.90, 0);
        step("rise at 0 V", 0.0, 0.1, 1.05, 1);
        step("fall at 0 V", 0.0, -0.1, 0.71, 0);

        settle(3.3, 5e-3);
        expect_level("5 mV at 3.3 V", 0);
        settle(3.3, 7e-3);
        expect_level("7 mV at 3.3 V", 1);
    endtask

    task automatic pulses;
        real start;

        changes = 0;
        drive(1.2, 0.1);
        #0.3;
        drive(1.2, -0.1);
        #(SETTLE);
        expect_quiet("0.3 ns high pulse swallowed", 0);

        changes = 0;
        drive(1.2, 0.1);
        #1.0;
        drive(1.2, -0.1);
        #(SETTLE);
        expect_quiet("1.0 ns high pulse swallowed", 0);

        settle(1.2, 0.1);
        changes = 0;
        drive(1.2, -0.1);
        #0.3;
        drive(1.2, 0.1);
        #(SETTLE);
        expect_quiet("0.3 ns low pulse swallowed", 1);

        settle(1.2, -0.1);
        changes = 0;
        start = $realtime;
        drive(1.2, 0.1);
        #1.5;
        expect_edge("rise of a 1.5 ns pulse", start, 1.32, 1);
        changes = 0;
        start = $realtime;
        drive(1.2, -0.1);
        #(SETTLE);
        expect_edge("fall of a 1.5 ns pulse", start, 0.90, 0);

        changes = 0;
        start = $realtime;
        drive(1.2, 0.1);
        #0.2;
        drive(1.2, -0.1);
        #0.2;
        drive(1.2, 0.1);
        #(SETTLE);
        expect_edge("last edge of a burst", start, 0.4 + 1.32, 1);

        settle(1.6, -0.1);
        changes = 0;
        start = $realtime;
        drive(1.6, 0.1);
        #0.1;
        drive(1.6, -0.1);
        #0.1;
        drive(0.1, 0.1);
        #(SETTLE);
        expect_edge("rise at 0.1 V not held back by a cancelled one at 1.6 V", start, 0.2 + 1.05, 1);
    endtask

    // one step on both receivers at 1.6 V
    task automatic pinned_step(input string label, input real differential, input real delay,
            input real pinned_delay, input logic value);
        real start;

        changes = 0;
        pinned_changes = 0;
        start = $realtime;
        drive(1.6, differential);
        pinned_inp = inp;
        pinned_inn = inn;
        #(SETTLE);
        expect_edge({label, " from the plusarg"}, start, delay, value);
        expect_change({label, " from PARAMS"}, pinned_changes, pinned_out, pinned_changed_at - start,
            pinned_delay, value);
    endtask

    // the receiver without PARAMS follows the plusarg, the other keeps its own file
    task automatic pinned;
        if (PINNED == "")
            $fatal(1, "lvds_rx_model_tb: case pinned needs a build with the parameter PINNED");

        settle(1.6, -0.1);
        pinned_inp = inp;
        pinned_inn = inn;
        #(SETTLE);
        pinned_step("rise at 100 mV", 0.1, 1.41, 2.41, 1);
        pinned_step("fall at 100 mV", -0.1, 0.97, 1.97, 0);
        pinned_step("rise at 350 mV", 0.35, 1.20, 2.20, 1);
        pinned_step("fall at 350 mV", -0.35, 0.83, 1.83, 0);
    endtask

    initial begin
        string name;

        cm_v = '{0.1, 0.8, 1.6, 2.4, 3.2};
        rise_small_ns = '{1.05, 1.23, 1.41, 1.37, 1.19};
        fall_small_ns = '{0.71, 0.83, 0.97, 0.92, 0.77};
        rise_large_ns = '{0.90, 1.05, 1.20, 1.17, 1.01};
        fall_large_ns = '{0.61, 0.71, 0.83, 0.78, 0.66};

        vss = 0.0;
        vdd = 3.3;
        ibias = 50e-6;
        settle(1.2, -0.1);
        expect_level("low after start-up", 0);

        if (!$value$plusargs("case=%s", name))
            $fatal(1, "lvds_rx_model_tb: +case=NAME is missing");
        if (name == "fitted_points")
            fitted_points();
        else if (name == "interpolation")
            interpolation();
        else if (name == "amplitude")
            amplitude();
        else if (name == "growth")
            growth();
        else if (name == "polarity")
            polarity();
        else if (name == "offset")
            offset();
        else if (name == "supply")
            supply();
        else if (name == "outside")
            outside();
        else if (name == "pulses")
            pulses();
        else if (name == "pinned")
            pinned();
        else
            $fatal(1, "lvds_rx_model_tb: unknown case %s", name);

        $display("%0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "lvds_rx_model_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end
endmodule
