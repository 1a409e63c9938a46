lvds_rx start when the master current arrives, 200 MHz clock at 1.2 V
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

.param vcm=1.2 period=5n edge=250p
.csparam vhalf={vdd/2}

* IBIAS from 0 to 50 uA between 10 and 20 ns, 25 uA at 15 ns
vsup VDD 0 {vdd}
ibias VDD IBIAS pwl(0 0 10n 0 20n 50u)
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

vclkp sp 0 pulse({vcm-50m} {vcm+50m} {period/4} {edge} {edge} {period/2-edge} {period})
vclkn sn 0 pulse({vcm+50m} {vcm-50m} {period/4} {edge} {edge} {period/2-edge} {period})
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
save v(out) v(xdut.xcore.xtailgen_pb)
tran 20p 400n 0 25p

* PB within 10 mV of its final level, and the first output edge, both from 15 ns
meas tran pb_final avg v(xdut.xcore.xtailgen_pb) from=380n to=400n
let band = pb_final + 0.01
meas tran pb_in when v(xdut.xcore.xtailgen_pb)=band cross=last
meas tran first when v(out)=$&vhalf cross=1 from=15n
let pb_settle_ns = (pb_in - 15n)*1e9
let first_edge_ns = (first - 15n)*1e9
echo "pb_final_v = $&pb_final"
echo "pb_settle_ns = $&pb_settle_ns"
echo "first_edge_ns = $&first_edge_ns"
.endc
.end
