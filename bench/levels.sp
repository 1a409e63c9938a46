lvds_rx summing-node levels
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

.param vcm=0.1 vdiff=0.1

vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
vinp INP 0 {vcm+vdiff/2}
vinn INN 0 {vcm-vdiff/2}
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

.control
set num_threads=1
op
let summing_high_v = (v(xdut.xcore.op) + v(xdut.xcore.on) + abs(v(xdut.xcore.op) - v(xdut.xcore.on)))/2
echo summing_high_v = $&summing_high_v
echo levels: op $&v(xdut.xcore.op) on $&v(xdut.xcore.on) tailp $&v(xdut.xcore.tailp)
.endc
.end
