Sizing of the receiver
======================

The input stage is sized from the common-mode window first and from speed second. Both pairs must conduct together over a band of common mode wide enough for the current switch to move the master current across, and at slow_cold (ss, 3.0 V, -40 C) that band is only about 0.33 V wide. Every 0.1 V of pair overdrive or tail saturation voltage takes the same amount off it, so the pairs run near threshold and the tails at low saturation voltage. The capacitance that this costs is carried into the delay budget, and the converter and buffer are sized for delay once the first stage is fixed.

Unless a section says otherwise, every figure below is from the schematic with the drawn-wire estimates in place (OP and ON 60 fF each, DRIVE 15 fF, CVT 25 fF), run on 2026-12-24 at commit d22eacb, before the core was drawn. The drawn blocks have since lost their estimates, so the benches that probe devices or inner nets by their schematic names (window, operating, stage, vref_step) now run with ``--schematic`` and without wiring.

Window
------

The NMOS pair turns on once the common mode exceeds its gate-source voltage plus the N tail's saturation voltage. The PMOS pair turns off once the common mode comes within its gate-source voltage plus the P tail's saturation voltage of VDD. With thresholds of about 0.9 V (NMOS, with body effect at turn-on) and 1.2 V (PMOS) at slow_cold, and with both pairs at 0.1 V overdrive and both tails at 0.15 V, the window runs from about 1.22 V to 1.55 V at 3.0 V. The current switch moves the tail over about 0.15 to 0.25 V of common mode, so its reference is placed at the window's centre.

The reference is the midpoint of one branch from VDD to VSS: a PMOS diode (the P pair's edge), two 10 kOhm res_high_po resistors and an NMOS diode (the N pair's edge). Both diodes carry the branch current and are sized for the same overdrive, so the branch current, which grows with VDD, shifts both edges alike and leaves the midpoint in place. ``signoff sim bench/design.toml window --schematic`` forces the switch off and then fully on, and takes the common modes where each pair carries half the tail as the window's edges. At tt, slow_hot, slow_cold, fast_cold and fast_hot the reference sits between 2.5 mV below and 12.7 mV above the centre of that window. The same deck on the first cut, with its two replica currents and 100 kOhm divider, gave 10.5 to 21.3 mV above. The edges themselves lie much wider apart than the hand estimate above: 0.97 V and 1.79 V at slow_cold, and from 0.68 to 0.85 V and from 2.04 to 2.51 V at the other four corners (the same run, schematic, 2026-12-24). Both pairs therefore conduct at 1.2 V at every corner.

On a common-mode step from 0.8 V to 1.6 V the switch couples TAILP into VREF. ``signoff sim bench/design.toml vref_step --schematic --corner slow_cold,tt,fast_hot`` gives a kick of 352 mV at slow_cold, back within 10 mV 11.9 ns after the step (349 mV and 22.4 ns at tt, 384 mV and 17.6 ns at fast_hot). The clock bench opens each window 25 ns after its step.

Devices
-------

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Current
     - Reason
   * - PMOS pair (xp1, xp2)
     - 240/0.5
     - 0.2 mA a side
     - 0.08 V overdrive at slow_cold, 0.11 V at tt
   * - NMOS pair (xn1, xn2)
     - 160/0.5
     - 0.2 mA a side
     - near threshold at 3.2 V, so it turns on low in the window
   * - P tail (xpt), unit (xp0), ISUM replica (xpr)
     - 800/4, 100/4, 100/4
     - 0.4 mA, 50 uA, 50 uA
     - 0.21 V saturation, and L = 4 um holds the tail within 5 % as its drain-source voltage falls from 1.7 V to 0.4 V
   * - N tail and steering diode (xnt, xnd)
     - 480/2
     - 0.4 mA
     - 0.11 V saturation, 1:1 so the tail sum and the supply stay put at 3.2 V
   * - Current switch (xsw)
     - 480/0.5
     - 0 to 0.4 mA
     - twice a pair device, so half the tail has crossed when the common mode equals the reference
   * - Window replicas (xpu, xnl)
     - 48/0.5, 32/0.5
     - 30 to 90 uA
     - equal overdrive, so the midpoint does not follow the branch current
   * - Fold sources (xf1, xf2)
     - 100/1
     - 0.1 to 0.5 mA
     - 0.3 V saturation inside the 0.6 V fold drop
   * - Cascodes (xc1, xc2)
     - 90/0.5
     - 0.1 to 0.3 mA
     - low capacitance on the fold node, 0.07 to 0.18 V overdrive
   * - Summing loads (xr1, xr2)
     - res_high_po 2.85/8
     - 0.3 mA mean
     - 1.03 kOhm, a faster summing node than 1.2 kOhm at a gain of 2.5 or more
   * - Converter pair (xpn, xpp)
     - 40/0.5
     - 0.33 mA a side
     - half the first cut's gate load on OP and ON
   * - Converter tail and mirror (xtail, xmd, xmo)
     - 26/0.5, 22/0.5
     - 0.67 mA
     - twice the first cut's current, for the converter's share of the delay
   * - Swing limit (xrd)
     - res_high_po 1.41/12
     - up to 0.33 mA
     - DRIVE within about 0.35 V of the mirror voltage on both edges
   * - M1 and its load (xm1, xload)
     - 34/0.5, 20/0.5
     - 0.5 mA
     - 1.5 times the mirror diode and half the tail, so M1 trips at the mirror voltage

Delay
-----

The delay of each stage comes from ``signoff sim bench/design.toml stage_split``, which times the input crossing, the summing nodes' crossing, DRIVE crossing the mirror voltage, CVT at VDD/2 and OUT at VDD/2 on the 200 MHz clock. The first cut with the wire estimates missed 1.5 ns at slow_hot, 3.2 V (falling edge, 1.594 ns).

.. list-table::
   :header-rows: 1

   * - slow_hot, 3.2 V, edge
     - Input stage (ps)
     - Converter (ps)
     - M1 to CVT (ps)
     - Buffer (ps)
     - Total (ps)
   * - first cut, falling
     - 496
     - 476
     - 288
     - 333
     - 1594
   * - first cut, rising
     - 510
     - 229
     - 421
     - 325
     - 1485
   * - now, falling
     - 411
     - 189
     - 292
     - 334
     - 1227
   * - now, rising
     - 412
     - 174
     - 387
     - 268
     - 1241

The first cut's DRIVE fell to near 0 V on one edge and had to climb back to the mirror voltage at the tail current, while its other edge moved only 0.45 V. The resistor from DRIVE to the mirror node now limits both edges to about 0.35 V either side of the mirror voltage, so the converter's share fell from 476 ps to 189 ps. The smaller converter pair and the 1.03 kOhm loads took 85 ps off the input stage, and the doubled converter and M1 currents most of the rest. CVT's rising edge, which the current-source load pulls up at 0.5 mA, is now the slowest single step.

The worst delay at the five corners is 1.253 ns (fast_hot, 3.2 V, rising, ``signoff sim signoff/lvds_rx.toml clock --corner tt,slow_hot,slow_cold,fast_cold,fast_hot``) and 1.272 ns at the crossings (fs_hot, ``make crossings``, see the crossings record). Both meet the 1.3 ns target that the schematic keeps for the wiring of the drawn core. The supply current at tt and 3.2 V rose from 2.24 mA to 2.81 mA (prbs bench), against the specification's 3.5 mA.

Tail sum and ISUM
-----------------

The first cut's P tail (200/1) lost 13 % of its current as TAILP rose towards the switch's clamp, while ISUM stayed constant. A cascode would close the window's upper edge at slow_cold, so the P tail, its unit and the ISUM replica are 4 um long at the same saturation voltage, and the steering mirror 2 um. ISUM is now one P tail unit mirrored into the converter, since the sum it stands for no longer moves.

``make operating`` (``signoff sim bench/design.toml operating --schematic``) takes the pairs' currents from a 60 ns transient at 0.1, 0.8, 1.2, 1.4, 1.6, 2.4 and 3.2 V common mode. The spread is the largest less the smallest sum over the mean, and the ISUM error the largest difference between eight times ISUM and the sum, as a share of the sum.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tail sum (uA)
     - Spread (%)
     - 8 x ISUM (uA)
     - ISUM error (%)
   * - tt
     - 405.1 to 417.0
     - 2.9
     - 419.1
     - 3.4
   * - slow_hot
     - 400.9 to 413.7
     - 3.1
     - 414.0
     - 3.3
   * - slow_cold
     - 389.6 to 406.8
     - 4.4
     - 408.0
     - 4.7
   * - fast_cold
     - 410.6 to 421.8
     - 2.7
     - 425.3
     - 3.6
   * - fast_hot
     - 407.2 to 418.1
     - 2.7
     - 419.3
     - 3.0

At the six crossings of ``bench/design.toml`` the spread is 2.6 % to 3.1 % and the ISUM error 3.0 % to 3.9 %. The lowest sum is always inside the window, where TAILP is highest and the P tail has the least headroom. ISUM sits above the sum everywhere because its replica works at a larger drain-source voltage than the tail.

After extraction
----------------

With the core drawn, ``make split`` (``signoff sim bench/design.toml stage_split``, on the extraction, 2026-12-24) gives at slow_hot and 3.2 V 438, 200, 275 and 320 ps for the falling edge (1.234 ns in all) and 439, 183, 361 and 260 ps for the rising edge (1.241 ns). Against the schematic with estimates, the input stage is 27 ps slower and CVT's rising edge 26 ps faster, because the drawn CVT carries 9.6 fF in the core plus the 10 fF route estimate in lvds_rx where the schematic had 25 fF. The worst delay of ``signoff run signoff/lvds_rx.toml`` is 1.251 ns at fast_hot, and of ``make crossings`` 1.284 ns at sf_hot, both under the 1.35 ns target for the extracted core.

First-stage gain and bandwidth
------------------------------

The pairs put about 0.36 pF (PMOS) and 0.24 pF (NMOS) of gate area on the inputs, which a 50 Ohm source charges with a time constant of about 30 ps. ``signoff sim bench/design.toml stage --schematic --corner CORNER`` gives the first stage's differential gain and bandwidth over the common mode:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, 0.1 to 1.2 V
     - Gain, 1.4 to 3.2 V
     - Bandwidth (MHz)
   * - tt
     - 2.6 to 2.7
     - 2.9 to 3.5
     - 522 to 545
   * - slow_hot
     - 2.5 to 2.7
     - 2.9 to 3.1
     - 435 to 450
   * - slow_cold
     - 3.3 to 3.4
     - 4.4 to 4.6
     - 464 to 494
   * - fast_cold
     - 2.6 to 2.7
     - 2.7 to 3.8
     - 616 to 656
   * - fast_hot
     - 2.5 to 2.8
     - 2.5 to 3.2
     - 442 to 456

The gain does not dip inside the window at any corner. The untrimmed offset at tt is 13.9 mV three sigma (offset row, 50 samples), against the specification's 30 mV.
