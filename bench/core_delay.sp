rx_core delay from the input crossing to CVT at VDD/2, 200 MHz clock at 1.2 V, loaded by rx_buffer
.include ../netlist/rx_core.sp
.include ../netlist/rx_buffer.sp

.param vcm=1.2 period=5n edge=250p
.csparam vhalf={vdd/2}
.csparam start={30n}

* supply, bias and load
vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
xcore VDD 0 INP INN IBIAS CVT rx_core
xbuffer VDD 0 CVT OUT rx_buffer
cout OUT 0 50f
* route to the buffer, as in lvds_rx
croute CVT 0 10f

* +-50 mV on each pin through 50 Ohm
vclkp sp 0 pulse({vcm-50m} {vcm+50m} {period/4} {edge} {edge} {period/2-edge} {period})
vclkn sn 0 pulse({vcm+50m} {vcm-50m} {period/4} {edge} {edge} {period/2-edge} {period})
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
save v(inp) v(inn) v(cvt)
tran 20p 50n 0 25p
let vid = v(inp) - v(inn)

* three rising and three falling input edges after the bias has settled, each to CVT's edge the same way
foreach edge rise fall
  foreach n 1 2 3
    meas tran in$n when vid=0 $edge=$n from=$&start
    let from = in$n
    meas tran core$n when v(cvt)=$&vhalf $edge=1 from=$&from
  end
  let delay_ns = (core1 - in1 + core2 - in2 + core3 - in3)/3*1e9
  echo "delay_ns = $&delay_ns"
end
.endc
.end
