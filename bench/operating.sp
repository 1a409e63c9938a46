lvds_rx tail sum and ISUM over the common mode, with operating points of the pairs, tails, switch and fold path
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
vcm cm 0 0.1
vinp INP cm 50m
vinn INN cm -50m
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

.control
set num_threads=1
save all
save @m.xdut.xcore.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xcore.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[id]
save @m.xdut.xcore.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xcore.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[id]
save @m.xdut.xcore.xconvert.xbias.msky130_fd_pr__pfet_g5v0d10v5[id]

* each level from a transient, so a failed operating point cannot pass unnoticed
let sums = vector(7)*0
let replicas = vector(7)*0
let k = 0
foreach level 0.1 0.8 1.2 1.4 1.6 2.4 3.2
  alter vcm dc=$level
  tran 0.5n 60n
  meas tran p1 avg @m.xdut.xcore.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[id] from=50n to=60n
  meas tran p2 avg @m.xdut.xcore.xinput.xp2.msky130_fd_pr__pfet_g5v0d10v5[id] from=50n to=60n
  meas tran n1 avg @m.xdut.xcore.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[id] from=50n to=60n
  meas tran n2 avg @m.xdut.xcore.xinput.xn2.msky130_fd_pr__nfet_g5v0d10v5[id] from=50n to=60n
  meas tran unit avg @m.xdut.xcore.xconvert.xbias.msky130_fd_pr__pfet_g5v0d10v5[id] from=50n to=60n
  let sums[k] = (abs(p1) + abs(p2) + abs(n1) + abs(n2))*1e6
  let replicas[k] = 8*abs(unit)*1e6
  let p_ua = (abs(p1) + abs(p2))*1e6
  let n_ua = (abs(n1) + abs(n2))*1e6
  let sum_ua = sums[k]
  let isum_ua = replicas[k]
  echo "operating: cm $level V: P pair $&p_ua uA, N pair $&n_ua uA, sum $&sum_ua uA, 8 x ISUM $&isum_ua uA"
  echo "tail_sum_ua = $&sum_ua"
  let k = k + 1
  destroy all
end

* spread about the mean, and ISUM against the sum at each level
let mean = mean(sums)
let tail_sum_spread_pct = 100*(vecmax(sums) - vecmin(sums))/mean
let isum_error_pct = 100*vecmax(abs(replicas - sums)/sums)
echo "tail_sum_spread_pct = $&tail_sum_spread_pct"
echo "isum_error_pct = $&isum_error_pct"

* bias of each device at the two ends and inside the window
foreach level 0.1 1.4 3.2
  alter vcm dc=$level
  op
  foreach name m.xdut.xcore.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xtailgen.xpt.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xtailgen.xsw.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xinput.xf1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xinput.xc1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.xcore.xtailgen.xnt.msky130_fd_pr__nfet_g5v0d10v5
    let current_ua = abs(@{$name}[id])*1e6
    let overdrive = abs(@{$name}[vgs]) - abs(@{$name}[vth])
    let saturation = @{$name}[vdsat]
    let across = abs(@{$name}[vds])
    echo operating: cm $level $name id $&current_ua uA overdrive $&overdrive vdsat $&saturation vds $&across
  end
  destroy all
end
.endc
.end
