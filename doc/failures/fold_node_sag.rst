Fold nodes sagging at fast_hot
==============================

The first cut biased the PMOS cascodes of ``rx_input`` from a long, narrow PMOS diode (W/L = 2/4) carrying 10 uA. Its overdrive of about 1.1 V grew further when hot, so at fast_hot (ff, 3.0 V, 125 C) VCASP fell to 0.89 V and the fold nodes sat 0.95 V below VDD instead of 0.6 V. At 3.2 V common mode the NMOS pair's source rose to 2.01 V and its drains were at 2.05 V, so the pair ran in triode with 0.04 V across it. The first stage's differential gain at 3.2 V dropped from 2.5 to 0.46 (AC analysis of ``rx_input`` with ``rx_tailgen`` on a scratch deck, fast_hot, schematic, 2026-12-24).

The cascode bias is now a cascode replica (W/L = 6/0.5 at 20 uA, the cascodes' current density at 0.3 mA) with a 29 um res_high_po resistor between its source and VDD. The fold nodes then sit one resistor drop (about 0.6 V) below VDD at every corner, whatever the threshold and mobility of the cascodes. In the same run the fold drop came out at 0.59 V (fast_hot), 0.61 V (slow_cold) and 0.61 V (tt), and the gain at 3.2 V at fast_hot returned to 2.5.
