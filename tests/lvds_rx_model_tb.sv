`timescale 1ns/1fs

module lvds_rx_model_tb;
    localparam real FS = 1e-6;
    localparam real SETTLE = 5.0;

    real vdd, vss, inp, inn, ibias;
    logic out;

    lvds_rx receiver (
        .VDD(vdd), .VSS(vss), .INP(inp), .INN(inn), .IBIAS(ibias), .OUT(out)
    );

    // the fit of tests/cases/model_fit/lvds_rx_params.txt
    real cm_v[5], rise_ns[5], fall_ns[5];

    real changed_at;
    int changes, checks, failures;

    always @(out) begin
        changed_at = $realtime;
        changes++;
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
    task automatic expect_edge(input string label, input real start, input real delay, input logic value);
        real taken;

        taken = changed_at - start;
        report(label, changes == 1 && out === value && taken > delay - FS && taken < delay + FS,
            $sformatf("%0d changes, out is %b, last change after %.6f ns", changes, out, taken));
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
            step($sformatf("rise at %.1f V", cm_v[i]), cm_v[i], 0.1, rise_ns[i], 1);
            step($sformatf("fall at %.1f V", cm_v[i]), cm_v[i], -0.1, fall_ns[i], 0);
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
        changes = 0;
        start = $realtime;
        ibias = 50e-6;
        #(SETTLE);
        expect_edge("fall after IBIAS returns", start, 0.90, 0);

        changes = 0;
        start = $realtime;
        vdd = 2.95;
        #(SETTLE);
        expect_edge("x at 2.95 V of VDD", start, 0.0, 1'bx);
        changes = 0;
        start = $realtime;
        vdd = 3.0;
        #(SETTLE);
        expect_edge("fall after VDD reaches 3.0 V", start, 0.90, 0);

        changes = 0;
        start = $realtime;
        ibias = 24e-6;
        #(SETTLE);
        expect_edge("x at 24 uA of IBIAS", start, 0.0, 1'bx);
        changes = 0;
        start = $realtime;
        ibias = 26e-6;
        #(SETTLE);
        expect_edge("fall after IBIAS reaches 26 uA", start, 0.90, 0);

        changes = 0;
        start = $realtime;
        drive(1.2, 0.1);
        #0.5;
        vdd = 0.0;
        #(SETTLE);
        expect_edge("rise in flight dropped when VDD falls", start, 0.5, 1'bx);
        changes = 0;
        start = $realtime;
        vdd = 3.3;
        #(SETTLE);
        expect_edge("rise after VDD returns", start, 1.32, 1);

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

    initial begin
        string name;

        cm_v = '{0.1, 0.8, 1.6, 2.4, 3.2};
        rise_ns = '{1.05, 1.23, 1.41, 1.37, 1.19};
        fall_ns = '{0.71, 0.83, 0.97, 0.92, 0.77};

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
        else
            $fatal(1, "lvds_rx_model_tb: unknown case %s", name);

        $display("%0d checks, %0d failed", checks, failures);
        if (failures > 0)
            $fatal(1, "lvds_rx_model_tb: %0d of %0d checks failed", failures, checks);
        $finish;
    end
endmodule
