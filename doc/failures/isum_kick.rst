Converter bias kicked by the output edges
=========================================

In the first converter each edge of CVT coupled through the gate-drain overlap of M1's PMOS load into the ISUM diode's gate, which is a high-impedance node biased by 50 uA. The kick was about 170 mV peak to peak and swung the converter's tail current by about 35 %, which moved the rising and falling delays apart. A PMOS gate capacitor (W/L = 10/2, about 20 um2 of gate) from ISUM to VDD cuts the kick to about 110 mV and centres the rise-fall difference. Figures from a converter and buffer deck driven through 1.5 kOhm and 0.3 pF on OP and ON, at the five corners, schematic, 2026-12-24.
