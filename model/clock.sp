lvds_rx model fit, 200 MHz clock pattern at the five fitted common modes
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

* timing
.param period=5n edge=250p ramp=2n settle=25n span={4*period} vdiff=0.1
.param window={ramp+settle+span}
.csparam vsup={vdd}
.csparam vdiff={vdiff}
.csparam period={period}
.csparam ramp={ramp}
.csparam settle={settle}
.csparam window={window}
.csparam tstop={5*window}

* supply, bias and load
vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

* common mode 0.1 0.8 1.6 2.4 3.2 V, one step per window
vcm cm 0 pwl(0 0.1 {window} 0.1 {window+ramp} 0.8 {2*window} 0.8 {2*window+ramp} 1.6
+ {3*window} 1.6 {3*window+ramp} 2.4 {4*window} 2.4 {4*window+ramp} 3.2)

* clock, vdiff/2 on each pin through 50 Ohm
vclkp sp cm pulse({-vdiff/2} {vdiff/2} {period/4} {edge} {edge} {period/2-edge} {period})
vclkn sn cm pulse({vdiff/2} {-vdiff/2} {period/4} {edge} {edge} {period/2-edge} {period})
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
save v(inp) v(inn) v(out)
tran 20p $&tstop 0 25p
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(inp) v(inn) v(out)
echo vdd $&vsup vdiff $&vdiff period $&period ramp $&ramp settle $&settle window $&window > clock_meta.txt
.endc
.end
