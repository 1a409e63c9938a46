lvds_rx operating points of the pairs, tails, switch and fold path
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

vdd VDD 0 {vdd}
ibias VDD IBIAS 50u
vinp INP 0 0.1
vinn INN 0 0.1
xdut VDD 0 INP INN IBIAS OUT lvds_rx
.control
foreach level 0.1 1.4 3.2
  alter vinp dc=$level
  alter vinn dc=$level
  op
  let tail_sum_ua = 2e6*(abs(@m.xdut.xcore.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5[id]) + abs(@m.xdut.xcore.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5[id]))
  echo tail_sum_ua = $&tail_sum_ua

  foreach name m.xdut.xcore.xinput.xp1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xtailgen.xpt.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xtailgen.xsw.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xinput.xf1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xinput.xc1.msky130_fd_pr__pfet_g5v0d10v5 m.xdut.xcore.xinput.xn1.msky130_fd_pr__nfet_g5v0d10v5 m.xdut.xcore.xtailgen.xnt.msky130_fd_pr__nfet_g5v0d10v5
    let current_ua = abs(@{$name}[id])*1e6
    let overdrive = abs(@{$name}[vgs]) - abs(@{$name}[vth])
    let saturation = @{$name}[vdsat]
    let across = abs(@{$name}[vds])
    echo operating: cm $level $name id $&current_ua uA overdrive $&overdrive vdsat $&saturation vds $&across
  end
end
.endc
.end
