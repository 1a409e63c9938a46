* adaptive tail-current generator
.subckt rx_tailgen VDD VSS IBIAS TAILP TAILN IFOLD VCASP ISUM

* master mirror, 8/1 at 50 uA gives 0.3 V overdrive for matching
xn0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2
xn1 PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=4.8 as=4.8 pd=17.2 ps=17.2

* pmos unit, 100/4 carries 50 uA, the unit of every pmos source below
* L = 4 um cuts the P tail's sag as TAILP rises to the switch clamp from 13 % to under 5 %.
* PB then carries about 12 pF and comes within 10 mV of its level 130 to 170 ns after IBIAS reaches 25 uA.
xp0 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=30 as=30 pd=100 ps=100

* p tail source, eight units for 0.4 mA
xpt TAILP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=800 l=4 ad=240 as=240 pd=800 ps=800

* current switch, twice a pair device, so half the tail moves across when the common mode equals VREF
xsw SD VREF TAILP TAILP sky130_fd_pr__pfet_g5v0d10v5 w=480 l=0.5 ad=144 as=144 pd=480 ps=480

* steering mirror, 1:1 from the switch to the N tail, 480/2 saturates on 0.1 V at 0.4 mA
* L = 2 um holds the N tail within 2 % as TAILN climbs with the common mode.
xnd SD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=480 l=2 ad=144 as=144 pd=480 ps=480
xnt TAILN SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=480 l=2 ad=144 as=144 pd=480 ps=480

* fold reference, IFOLD sinks (I0 + N tail)/5 with I0 = 0.1 mA
xnf0 IFOLD IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=1 ad=1.92 as=1.92 pd=7.6 ps=7.6
xnf1 IFOLD SD VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=96 l=2 ad=28.8 as=28.8 pd=96 ps=96

* tail sum replica, ISUM sinks a P tail unit, one eighth of the tail sum
* The long tail holds the sum within 5 % over the common mode, so a fixed replica follows it.
xpr NR PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=4 ad=30 as=30 pd=100 ps=100
xnr NR NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.6 as=9.6 pd=32 ps=32
xns ISUM NR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=4 ad=9.6 as=9.6 pd=32 ps=32

* window edges, an N pair replica and a P pair replica in one branch from VDD
* Both diodes run at the same overdrive, so the branch current, which follows VDD, moves neither edge of the midpoint.
xpu VU VU VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=48 l=0.5 ad=14.4 as=14.4 pd=48 ps=48
xnl VL VL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=0.5 ad=9.6 as=9.6 pd=32 ps=32

* switch reference midway between the edges, about 10 kOhm a side
* The switch couples TAILP into VREF on a common-mode step, and 5 kOhm brings it back within 10 mV in about 10 ns.
xru VU VREF VSS sky130_fd_pr__res_high_po w=0.35 l=10
xrl VREF VL VSS sky130_fd_pr__res_high_po w=0.35 l=10

* cascode bias, 20 uA through 29 um of resistor puts the fold nodes about 0.6 V below VDD
* The replica matches the cascodes' current density at 0.3 mA, so their thresholds cancel.
xrc VDD VCS VSS sky130_fd_pr__res_high_po w=0.35 l=29
xpc VCASP VCASP VCS VDD sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=3.6 as=3.6 pd=13.2 ps=13.2
xnc VCASP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3.2 l=1 ad=1.92 as=1.92 pd=7.6 ps=7.6
.ends rx_tailgen
