lvds_rx model fit, input offset at the five fitted common modes
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

.csparam vhalf={vdd/2}

* supply, bias and load
vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

* INP = vcm + vid/2 and INN = vcm - vid/2 through 50 Ohm
vcm cm 0 0.1
vid diff 0 0
ep sp cm diff 0 0.5
en sn cm diff 0 -0.5
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out)

* a coarse sweep finds the trip point and a fine one around it is written out
foreach cm 0.1 0.8 1.6 2.4 3.2
  alter vcm dc=$cm
  unlet coarse low high
  dc vid -60m 60m 2m
  meas dc coarse when v(out)=$&vhalf cross=1
  let low = coarse - 2.5m
  let high = coarse + 2.5m
  dc vid $&low $&high 0.05m
  wrdata offset_{$cm}.txt v(out)
end
echo vdd $&vhalf > offset_meta.txt
.endc
.end
