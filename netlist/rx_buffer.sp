* output buffer, two inverters
.subckt rx_buffer VDD VSS CVT OUT

* first inverter, 4/10 um sets the threshold near VDD/2 and loads CVT lightly
xn1 MID CVT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=2.4 as=2.4 pd=9.2 ps=9.2
xp1 MID CVT VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=6 as=6 pd=21.2 ps=21.2

* second inverter, 6/18 um drives 50 fF with edges well under 200 ps
xn2 OUT MID VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
xp2 OUT MID VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=18 l=0.5 ad=5.4 as=5.4 pd=18 ps=18

* wire estimate
cw1 MID VSS 3f
.ends rx_buffer
