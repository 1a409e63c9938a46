lvds_rx cold spare, input pin current with the supply held at 0 V
.include ../netlist/rx_input.sp
.include ../netlist/rx_tailgen.sp
.include ../netlist/rx_convert.sp
.include ../netlist/rx_buffer.sp
.include ../netlist/rx_core.sp
.include ../netlist/lvds_rx.sp

* unpowered supply and bias
vsup VDD 0 0
ibias VDD IBIAS 0
xdut VDD 0 INP INN IBIAS OUT lvds_rx
cout OUT 0 50f

* both pins at 3.3 V through 50 Ohm
* the pins sit at 3.3 V from the operating point on, so the reading is the settled leakage
* and not the charging current of a ramp, which decays only as 1/t through the floating nodes
vinp sp 0 3.3
vinn sn 0 3.3
rsp sp INP 50
rsn sn INN 50

.control
set num_threads=1
save vinp#branch vinn#branch
tran 50p 20n
meas tran pin_p avg i(vinp) from=10n to=20n
meas tran pin_n avg i(vinn) from=10n to=20n
let input_current_ua = max(abs(pin_p), abs(pin_n))*1e6
echo "input_current_ua = $&input_current_ua"
.endc
.end
