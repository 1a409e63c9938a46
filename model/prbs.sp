lvds_rx model comparison, prbs7 at the pins and the output
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

.param bitrate=400e6 vcm=1.2 vdiff=0.1
.param ui={1/bitrate} tedge=250p tstart=2n
.param tcount={tstart+20*ui} tlast={tstart+147*ui} tstop={tstart+147.5*ui+2n}
.csparam vsup={vdd}
.csparam vcm={vcm}
.csparam tcount={tcount}
.csparam tlast={tlast}
.csparam tstop={tstop}

vsup VDD 0 {vdd}
ibias VDD IBIAS 50u
.include ../bench/prbs_stimulus.inc
rsp srcp INP 50
rsn srcn INN 50
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

.control
set num_threads=1
save v(inp) v(inn) v(out)
tran 20p $&tstop 0 25p
set wr_singlescale
set wr_vecnames
wrdata prbs_wave.txt v(inp) v(inn) v(out)
echo vdd $&vsup vcm $&vcm tcount $&tcount tlast $&tlast > prbs_meta.txt
.endc
.end
