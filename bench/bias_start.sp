lvds_rx start when the master current arrives, 200 MHz clock at 1.2 V
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

* powerup=1 ramps the supply from 0 V with no operating point, powerup=0 starts from the operating point
.param vcm=1.2 period=5n edge=250p powerup=1 tsupply=10n tbias=300n
.csparam vhalf={vdd/2}
.csparam period={period}
.csparam tfirst={period/4+edge/2}
.csparam tsupply={tsupply}
.csparam tbias={tbias}
.csparam thalf={tbias+5n}
.csparam tstop={tbias+310n}
.csparam powerup={powerup}

* supply up at tsupply, IBIAS from 0 to 50 uA in 10 ns at tbias
vsup VDD 0 pwl(0 {vdd*(1-powerup)} {tsupply} {vdd})
ibias VDD IBIAS pwl(0 0 {tbias} 0 {tbias+10n} 50u)
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

vclkp sp 0 pulse({vcm-50m} {vcm+50m} {period/4} {edge} {edge} {period/2-edge} {period})
vclkn sn 0 pulse({vcm+50m} {vcm-50m} {period/4} {edge} {edge} {period/2-edge} {period})
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
save v(out) v(xdut.xcore.xtailgen_pb)
if powerup gt 0.5
  tran 20p $&tstop 0 25p uic
else
  tran 20p $&tstop 0 25p
end
set tranplot = $curplot

* PB as IBIAS starts, PB within 10 mV of its final level and the first output edge, both from IBIAS at 25 uA
meas tran pb_start find v(xdut.xcore.xtailgen_pb) at=$&tbias
let pb_from = tstop - 20n
meas tran pb_final avg v(xdut.xcore.xtailgen_pb) from=$&pb_from to=$&tstop
let band = pb_final + 0.01
meas tran pb_in when v(xdut.xcore.xtailgen_pb)=band cross=last
meas tran first when v(out)=$&vhalf cross=1 from=$&thalf
let pb_settle_ns = (pb_in - thalf)*1e9
let first_edge_ns = (first - thalf)*1e9
echo "pb_start_v = $&pb_start"
echo "pb_final_v = $&pb_final"
echo "pb_settle_ns = $&pb_settle_ns"
echo "first_edge_ns = $&first_edge_ns"

* input half periods from the supply's end: OUT must cross exactly once and end at the input's level
linearize v(out)
let step = time[1] - time[0]
let high = v(out) gt vhalf
let last = length(high) - 1
let before = last - 1
let flips = abs(high[1,$&last] - high[0,$&before])
let half = period/2
let k = ceil((tsupply - tfirst)/half)
let bad = -1
let windows = 0
while tfirst + (k + 1)*half le tstop - 5n
  let first_flip = floor((tfirst + k*half)/step + 0.5) - 1
  let last_flip = floor((tfirst + (k + 1)*half)/step + 0.5) - 2
  let window_flips = flips[$&first_flip,$&last_flip]
  let crossings = mean(window_flips)*length(window_flips)
  let end_sample = last_flip + 1
  let level = high[$&end_sample]
  let wanted = 1 - (k - 2*floor(k/2))
  if crossings ne 1 or level ne wanted
    let bad = k
  end
  let windows = windows + 1
  let k = k + 1
end
let held = k - bad - 1
let from_valid = tfirst + (bad + 1)*half
set held = "$&held"
set windows = "$&windows"
set from_valid = "$&from_valid"
setplot $tranplot

* the first output edge after the last wrong half period, from IBIAS at 25 uA
if $held eq 0
  echo "no valid output: the last of $windows half periods is wrong"
else
  meas tran valid when v(out)=$&vhalf cross=1 from=$from_valid
  let valid_ns = (valid - thalf)*1e9
  echo "valid_output_ns = $&valid_ns"
  echo "valid half periods to the end: $held of $windows"
end
.endc
.end
