* complementary input pair with folded-cascode summing load
.subckt rx_input VDD VSS INP INN TAILP TAILN IFOLD VCASP OP ON

* pmos pair, 240/0.5 runs at 0.08 to 0.11 V overdrive on 0.2 mA a side to keep the hand-over window open
* The n-well is tied to TAILP, so the pair sees no body effect.
xp1 ON INP TAILP TAILP sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=72 as=72 pd=240 ps=240
xp2 OP INN TAILP TAILP sky130_fd_pr__pfet_g5v0d10v5 w=240 l=0.5 ad=72 as=72 pd=240 ps=240

* nmos pair, 160/0.5 runs near threshold on 0.2 mA a side, so its turn-on edge sits low in the window
xn1 F1 INP TAILN VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 ad=48 as=48 pd=160 ps=160
xn2 F2 INN TAILN VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=0.5 ad=48 as=48 pd=160 ps=160

* fold reference diode, one fifth of a fold source
xfd IFOLD IFOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=6 as=6 pd=20 ps=20

* fold sources carry I0 plus the whole N tail, 0.1 to 0.5 mA, with 0.3 V saturation in the 0.6 V they get
xf1 F1 IFOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=30 as=30 pd=100 ps=100
xf2 F2 IFOLD VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=1 ad=30 as=30 pd=100 ps=100

* cascodes, 90/0.5 keeps the fold node's capacitance low at 0.15 V overdrive
xc1 ON VCASP F1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=27 as=27 pd=90 ps=90
xc2 OP VCASP F2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=90 l=0.5 ad=27 as=27 pd=90 ps=90

* summing loads, 1.03 kOhm keeps the high level under 0.8 V with high resistors at fast_hot
xr1 ON VSS VSS sky130_fd_pr__res_high_po w=2.85 l=8
xr2 OP VSS VSS sky130_fd_pr__res_high_po w=2.85 l=8
.ends rx_input
