* adaptive tail-current generator
.subckt rx_tailgen VDD VSS IBIAS TAILP TAILN IFOLD VCASP ISUM

* master mirror, 8/1 at 50 uA gives 0.3 V overdrive for matching
xn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xn1 PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* pmos unit, 25/1 carries 50 uA, the unit of every pmos source below
xp0 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=7.5 as=7.5 pd=25 ps=25

* p tail source, eight units for 0.4 mA
xpt TAILP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=60 as=60 pd=200 ps=200

* current switch, twice a pair device, so half the tail moves across when the common mode equals VREF
xsw SD VREF TAILP TAILP sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 ad=144 as=144 pd=480 ps=480

* steering mirror, 1:1 from the switch to the N tail, 240/1 saturates on 0.1 V at 0.4 mA
xnd SD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=72 as=72 pd=240 ps=240
xnt TAILN SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=72 as=72 pd=240 ps=240

* fold reference, IFOLD sinks (I0 + N tail)/5 with I0 = 0.1 mA
xnf0 IFOLD IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=1 ad=1.92 as=1.92 pd=7.6 ps=7.6
xnf1 IFOLD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=48 l=1 ad=14.4 as=14.4 pd=48 ps=48

* tail sum replica, ISUM sinks (P pair + N tail)/8
* The pmos replica less the switch replica leaves the P pair's share in the diode, and the switch replica adds the N tail back.
xpr NR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=25 l=1 ad=7.5 as=7.5 pd=25 ps=25
xnr1 NR SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=9 as=9 pd=30 ps=30
xnr2 NR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xns1 ISUM NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xns2 ISUM SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=30 l=1 ad=9 as=9 pd=30 ps=30

* window edges, replicas of the N pair (16/0.5) and the P pair (24/0.5) at their own current density
xpl VL PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1 ad=3 as=3 pd=11.2 ps=11.2
xnl VL VL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.8 as=4.8 pd=16 ps=16
xnu VU IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.6 l=1 ad=0.96 as=0.96 pd=4.4 ps=4.4
xpu VU VU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 ad=7.2 as=7.2 pd=24 ps=24

* switch reference midway between the edges, about 100 kOhm a side so the divider takes a few uA
xru VU VREF VSS sky130_fd_pr__res_high_po w=0.35 l=100
xrl VREF VL VSS sky130_fd_pr__res_high_po w=0.35 l=100

* cascode bias, 20 uA through 29 um of resistor puts the fold nodes about 0.6 V below VDD
* The replica matches the cascodes' current density at 0.3 mA, so their thresholds cancel.
xrc VDD VCS VSS sky130_fd_pr__res_high_po w=0.35 l=29
xpc VCASP VCASP VCS VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
xnc VCASP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=1 ad=1.92 as=1.92 pd=7.6 ps=7.6

* wire estimate
cw1 PB VSS 10f
cw2 SD VSS 20f
cw3 NR VSS 5f
cw4 VL VSS 5f
cw5 VU VSS 5f
cw6 VREF VSS 10f
cw7 VCS VSS 5f
.ends rx_tailgen
