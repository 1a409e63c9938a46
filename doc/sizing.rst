Sizing of the input pairs and tails
===================================

The input stage is sized from the common-mode window first and from speed second. Both pairs must conduct together over a band of common mode wide enough for the current switch to move the master current across, and at slow_cold (ss, 3.0 V, -40 C) that band is only about 0.33 V wide. Every 0.1 V of pair overdrive or tail saturation voltage takes the same amount off it, so the pairs run near threshold and the tails at low saturation voltage. The capacitance that this costs is carried into the delay rows.

Window
------

The NMOS pair turns on once the common mode exceeds its gate-source voltage plus the N tail's saturation voltage. The PMOS pair turns off once the common mode comes within its gate-source voltage plus the P tail's saturation voltage of VDD. With thresholds of about 0.9 V (NMOS, with body effect at turn-on) and 1.2 V (PMOS) at slow_cold, and with both pairs at 0.1 V overdrive and both tails at 0.15 V, the window runs from about 1.22 V to 1.55 V at 3.0 V. The current switch moves the tail over about 0.15 to 0.25 V of common mode, so its reference is placed at the window's centre. That reference is the midpoint of two replicas, an NMOS diode at the N pair's current density (lower edge) and a PMOS diode from VDD at the P pair's density (upper edge), so the centre follows the thresholds and the supply at every corner.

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
   * - P tail (xpt)
     - 200/1
     - 0.4 mA
     - 0.21 V saturation, eight 50 uA units of the PMOS master
   * - N tail and steering diode (xnt, xnd)
     - 240/1
     - 0.4 mA
     - 0.11 V saturation, 1:1 so the tail sum and the supply stay put at 3.2 V
   * - Current switch (xsw)
     - 480/0.5
     - 0 to 0.4 mA
     - twice a pair device, so half the tail has crossed when the common mode equals the reference
   * - Fold sources (xf1, xf2)
     - 100/1
     - 0.1 to 0.5 mA
     - 0.3 V saturation inside the 0.6 V fold drop
   * - Cascodes (xc1, xc2)
     - 90/0.5
     - 0.1 to 0.3 mA
     - low capacitance on the fold node, 0.07 to 0.18 V overdrive
   * - Summing loads (xr1, xr2)
     - res_high_po 2.85/9.3
     - 0.3 mA mean
     - 1.2 kOhm, high level under 0.8 V with high resistors at fast_hot

Operating points at slow_cold from ``signoff sim signoff/lvds_rx.toml operating --corner slow_cold`` (schematic, 2026-12-24) bear this out. At 0.1 V common mode each PMOS pair device carries 206 uA at 0.080 V overdrive (0.096 V saturation). At 3.2 V each NMOS pair device carries 184 uA near threshold, with 0.51 V across it against 0.064 V needed, and the N tail carries 367 uA at 0.11 V saturation. At 1.4 V, inside the window, the PMOS pair carries 189 uA and the NMOS pair 166 uA, so neither is starved during the hand-over. The tail sum falls from 411 uA at 0.1 V to 355 uA at 1.4 V and 358 uA at 3.2 V because the P tail source loses some current as TAILP rises towards the switch's clamp (its drain-source voltage drops from 1.69 V to 0.42 V). The fold drop stays between 0.60 V and 0.68 V over the common mode at tt.

Cost in capacitance and speed
-----------------------------

The pairs put about 0.36 pF (PMOS) and 0.24 pF (NMOS) of gate area on the inputs, which a 50 Ohm source charges with a time constant of about 30 ps. On each summing node the PMOS pair's drain, the cascode's drain, the load resistor and the converter's gates come to about 0.3 pF, which with 1.2 kOhm sets the first stage's bandwidth. The first stage's differential gain and bandwidth over the common mode, from ``signoff sim signoff/lvds_rx.toml stage --corner CORNER`` (schematic, 2026-12-24), are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, 0.1 to 1.2 V
     - Gain, 1.4 to 3.2 V
     - Bandwidth (MHz)
   * - tt
     - 3.0 to 3.1
     - 3.1 to 3.8
     - 335 to 351
   * - slow_hot
     - 2.9 to 3.0
     - 3.3 to 3.4
     - 286 to 295
   * - slow_cold
     - 3.7
     - 4.6 to 4.9
     - 276 to 296
   * - fast_cold
     - 3.0
     - 3.0 to 4.2
     - 395 to 421
   * - fast_hot
     - 2.3 to 2.4
     - 2.5 to 2.7
     - 395 to 411
   * - fast_hot_rhigh
     - 2.9 to 3.1
     - 2.8 to 3.6
     - 278 to 300

The gain does not dip inside the window at any corner, and the NMOS path's gain is the higher one at the cold corners. At fast_hot the gain of 2.3 falls below the 2.5 that the offset budget assumed, and the untrimmed offset is still 9.4 mV three sigma at tt (see the results table in the README).
