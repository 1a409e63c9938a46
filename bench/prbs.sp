lvds_rx prbs7 reception
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

.param bitrate=400e6 vcm=1.2 vdiff=0.1
.param ui={1/bitrate} tedge=250p tstart=2n
.param tcount={tstart+20*ui} tlast={tstart+147*ui} tstop={tstart+147.5*ui+2n}
.csparam bitrate={bitrate}
.csparam vsup={vdd}
.csparam tstart={tstart}
.csparam tcount={tcount}
.csparam tlast={tlast}
.csparam tstop={tstop}

vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
.include prbs_stimulus.inc
rsp srcp INP 50
rsn srcn INN 50
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

.control
set num_threads=1
save v(out) i(vsup)
tran 20p $&tstop 0 25p
meas tran supply_avg avg i(vsup) from=$&tcount to=$&tlast
let supply_ma = -supply_avg*1000
echo supply_ma = $&supply_ma
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(out)
echo bitrate $&bitrate vdd $&vsup tstart $&tstart preamble 20 counted 127 > prbs_meta.txt
.endc
.end
