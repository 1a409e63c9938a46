* differential-to-single converter with tracked output device
.subckt rx_convert VDD VSS OP ON ISUM CVT

* bias diode, 2 um carries the 50 uA drawn from ISUM
xbias ISUM ISUM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=1.2 as=1.2 pd=5.2 ps=5.2

* ISUM decoupling, 20 um2 of gate to VDD
* It cuts the kick that each CVT edge puts on ISUM through the load overlap from about 170 to 110 mV peak to peak.
xdecap VDD ISUM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=6 as=6 pd=21.2 ps=21.2

* tail, 6.5 diode widths for about 335 uA
* The width ratio gives 569 uA for tail and load together, and the short mirrors run about 3 % above it, which stays under 0.6 mA.
xtail TAIL ISUM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=13 l=0.5 ad=3.9 as=3.9 pd=13 ps=13

* pmos pair, 78 um holds the overdrive near 0.2 V at about 168 uA a side
* The pair sits in its own n-well tied to TAIL, so body effect adds no offset.
xpn MIRROR ON TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=78 l=0.5 ad=23.4 as=23.4 pd=78 ps=78
xpp DRIVE OP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=78 l=0.5 ad=23.4 as=23.4 pd=78 ps=78

* nmos mirror, 11 um keeps the mirror voltage well under the DRIVE high level
xmd MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.3 as=3.3 pd=11 ps=11
xmo DRIVE MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=11 l=0.5 ad=3.3 as=3.3 pd=11 ps=11

* output device M1, 1.5 times the mirror diode
xm1 CVT DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16.5 l=0.5 ad=4.95 as=4.95 pd=16.5 ps=16.5

* M1 load, 1.5 times half the tail width
xload CVT ISUM VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=9.75 l=0.5 ad=5.85 as=5.85 pd=20.7 ps=20.7

* wire estimate
cw1 TAIL VSS 5f
cw2 MIRROR VSS 5f
cw3 DRIVE VSS 5f
.ends rx_convert
