lvds_rx 200 MHz clock pattern, delay and duty cycle at six input common modes
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

* timing
.param period=5n edge=250p ramp=2n settle=25n span={4*period}
.param window={ramp+settle+span}
.csparam vhalf={vdd/2}
.csparam ramp={ramp}
.csparam settle={settle}
.csparam window={window}
.csparam tstop={6*window}

* supply, bias and load
vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

* common mode 0.1 0.8 1.6 2.4 3.2 1.4 V, one step per window
vcm cm 0 pwl(0 0.1 {window} 0.1 {window+ramp} 0.8 {2*window} 0.8 {2*window+ramp} 1.6
+ {3*window} 1.6 {3*window+ramp} 2.4 {4*window} 2.4 {4*window+ramp} 3.2
+ {5*window} 3.2 {5*window+ramp} 1.4)

* clock, +-50 mV on each pin through 50 Ohm
vclkp sp cm pulse(-50m 50m {period/4} {edge} {edge} {period/2-edge} {period})
vclkn sn cm pulse(50m -50m {period/4} {edge} {edge} {period/2-edge} {period})
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
save v(inp) v(inn) v(out)
tran 20p $&tstop 0 25p
let vid = v(inp) - v(inn)

let rising = vector(6)*0
let falling = vector(6)*0
let k = 0

* each window opens a settling time after its step and closes at the next step
foreach cm 0.1 0.8 1.6 2.4 3.2 1.4
  let start = k*window + ramp + settle
  let stop = (k + 1)*window

  * a failed meas leaves the vector of the window before, so all are removed first
  unlet rin1 rin2 rin3 rout1 rout2 rout3 fin1 fin2 fin3 fout1 fout2 fout3
  unlet up1 up2 up3 down1 down2 rise_ns fall_ns duty rise_shown fall_shown duty_shown

  * delay on three rising and three falling input edges
  foreach n 1 2 3
    unlet edge
    meas tran rin$n when vid=0 rise=$n from=$&start to=$&stop
    let edge = rin$n
    meas tran rout$n when v(out)=$&vhalf rise=1 from=$&edge to=$&stop
    unlet edge
    meas tran fin$n when vid=0 fall=$n from=$&start to=$&stop
    let edge = fin$n
    meas tran fout$n when v(out)=$&vhalf fall=1 from=$&edge to=$&stop
  end
  let rise_ns = (rout1 - rin1 + rout2 - rin2 + rout3 - rin3)/3*1e9
  let fall_ns = (fout1 - fin1 + fout2 - fin2 + fout3 - fin3)/3*1e9

  * duty cycle over two output periods
  meas tran up1 when v(out)=$&vhalf rise=1 from=$&start to=$&stop
  meas tran up2 when v(out)=$&vhalf rise=2 from=$&start to=$&stop
  meas tran up3 when v(out)=$&vhalf rise=3 from=$&start to=$&stop
  meas tran down1 when v(out)=$&vhalf fall=1 from=$&up1 to=$&stop
  meas tran down2 when v(out)=$&vhalf fall=1 from=$&up2 to=$&stop
  let duty = 100*(down1 - up1 + down2 - up2)/(up3 - up1)

  echo "duty_pct = $&duty"
  echo "delay_ns = $&rise_ns"
  echo "delay_ns = $&fall_ns"
  let rise_shown = floor(rise_ns*1000 + 0.5)/1000
  let fall_shown = floor(fall_ns*1000 + 0.5)/1000
  let duty_shown = floor(duty*10 + 0.5)/10
  echo "cm $cm V: rise $&rise_shown ns fall $&fall_shown ns duty $&duty_shown %"
  let rising[k] = rise_ns
  let falling[k] = fall_ns
  let k = k + 1
end

* spread over the first five windows, 1.4 V is left out
let spread_rise = (vecmax(rising[0,4]) - vecmin(rising[0,4]))*1000
let spread_fall = (vecmax(falling[0,4]) - vecmin(falling[0,4]))*1000
echo "delay_spread_ps = $&spread_rise"
echo "delay_spread_ps = $&spread_fall"
.endc
.end
