lvds_rx first-stage gain, bandwidth and operating points over the common mode
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
vcm cm 0 1.2
vid diff 0 dc 0 ac 1
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rsp sp INP 50
rsn sn INN 50
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

.control
set num_threads=1
foreach level 0.1 0.8 1.2 1.4 1.6 2.4 3.2
  alter vcm dc=$level
  op
  let fold = v(VDD) - v(xdut.xcore.xinput.f1)
  let summing = v(xdut.xcore.op)
  echo stage: cm $level tailp $&v(xdut.xcore.tailp) tailn $&v(xdut.xcore.tailn) steer $&v(xdut.xcore.xtailgen.sd) fold_drop $&fold summing $&summing
  ac dec 20 1e6 1e10
  let gain = abs(v(xdut.xcore.op) - v(xdut.xcore.on))
  meas ac dc_gain find gain at=1e6
  let corner_gain = dc_gain/sqrt(2)
  meas ac bandwidth when gain=corner_gain fall=1
  let bandwidth_mhz = bandwidth/1e6
  echo stage: cm $level gain $&dc_gain bandwidth_mhz $&bandwidth_mhz
  destroy all
end
.endc
.end
