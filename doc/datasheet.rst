bakelite-rx rail-to-rail LVDS-class receiver
============================================

bakelite-rx is a data receiver for a satellite radio, built on SKY130 from g5v0d10v5 transistors and res_high_po resistors. It turns a differential input of ±100 mV or more at any common mode from 0.1 V to 3.2 V into a CMOS level at 400 Mb/s, from one supply of 3.0 to 3.6 V. The inputs touch gates only, so a cold spare with its supply at 0 V does not load the bus.

Design
------

A complementary input pair covers the common-mode range. The PMOS pair works at low common mode and the NMOS pair at high common mode, and both conduct in a window near the middle. A current switch senses the PMOS pair's common source against a reference placed at the window's centre and steers the master current from the P tail to the N tail 1:1. The active pair therefore always carries the whole tail current, and the sum of the two tails stays within a few percent over the common-mode range.

The two pairs meet in a folded-cascode summing load with 1.03 kOhm res_high_po resistors. The fold sources carry a fixed current I0 plus the N tail, so the summing nodes OP and ON keep their operating point through both hand-overs. A differential-to-single converter follows, a PMOS pair on an NMOS mirror whose output device M1 is biased from a replica of the tail sum. M1 trips at the mirror voltage and drives CVT near both rails, and two inverters (rx_buffer) restore the swing and drive OUT. Every current is a mirror of IBIAS except the switch reference, a diode and resistor branch from VDD.

::

    INP, INN --> rx_input --OP, ON--> rx_convert --CVT--> rx_buffer --> OUT
                    ^                     ^
                    | TAILP, TAILN,       | ISUM
                    | IFOLD, VCASP        |
                    +----- rx_tailgen ----+
                               ^
                               |
                             IBIAS

.. list-table:: Blocks
   :header-rows: 1

   * - Block
     - Ports
     - Contents
   * - rx_input
     - VDD VSS INP INN TAILP TAILN IFOLD VCASP OP ON
     - PMOS and NMOS pairs, fold sources, PMOS cascodes, 1.03 kOhm res_high_po summing loads
   * - rx_tailgen
     - VDD VSS IBIAS TAILP TAILN IFOLD VCASP ISUM
     - master mirror, long P tail, current switch and its reference branch, steering mirror, replicas
   * - rx_convert
     - VDD VSS OP ON ISUM CVT
     - PMOS pair on a mirror load with a swing-limit resistor, output device M1 and its ISUM-replica load
   * - rx_buffer
     - VDD VSS CVT OUT
     - two inverters, the second drives OUT
   * - rx_core
     - VDD VSS INP INN IBIAS CVT
     - rx_input, rx_tailgen and rx_convert, drawn as one layout
   * - lvds_rx
     - VDD VSS INP INN IBIAS OUT
     - rx_core and rx_buffer

Each block is a hand-written SPICE subcircuit in ``netlist/``, and rx_core and lvds_rx only connect the leaf blocks. The bias ports between the blocks carry currents in fixed ratios to the tails, all derived from IBIAS.

.. list-table:: Bias ports
   :header-rows: 1

   * - Port
     - Kind
     - Value
   * - TAILP
     - current into the PMOS pair's sources
     - 0.4 mA less the switch current
   * - TAILN
     - current out of the NMOS pair's sources
     - the switch current, 0 to 0.4 mA
   * - IFOLD
     - current sunk by rx_tailgen from rx_input's fold-reference diode
     - (I0 + N tail)/5, with I0 = 0.1 mA
   * - VCASP
     - voltage, PMOS cascode gate
     - sets the fold nodes about 0.6 V below VDD
   * - ISUM
     - current sunk by rx_tailgen from rx_convert's bias diode
     - one P tail unit, an eighth of the tail sum, 50 µA

The device sizes and the delay of each stage are given in Sizing of the receiver, sections Devices and Delay.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD
     - supply
     - 0 V in a cold spare
   * - VSS
     - ground
     - substrate ground
   * - INP, INN
     - input
     - differential data, gates only, no termination
   * - IBIAS
     - input
     - master current, sourced into the pin
   * - OUT
     - output
     - CMOS data, high when INP is above INN

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply voltage (VDD)
     - 3.0
     - 3.3
     - 3.6
     - V
   * - Temperature
     - -40
     - 27
     - 125
     - °C
   * - Master current into IBIAS
     -
     - 50
     -
     - µA
   * - Input common mode
     - 0.1
     -
     - 3.2
     - V
   * - Differential input (INP - INN)
     - ±100
     -
     -
     - mV
   * - Data rate
     -
     -
     - 400
     - Mb/s
   * - Load on OUT
     -
     - 50
     -
     - fF

A part that powers up before its master current arrives starts to receive well after IBIAS does, because the master current must pull PB, the gate node of the P tail mirror with about 12 pF, from near VDD to 1.2 to 1.5 V below it. With the supply ramped from 0 V in 10 ns and IBIAS stepped from 0 to 50 µA in 10 ns 300 ns later, the first output edge after which every half period of the 200 MHz clock at 1.2 V common mode has one output edge in the input's direction comes 118.5 ns (tt), 118.7 ns (slow_hot), 138.0 ns (slow_cold), 118.1 ns (fast_cold) and 108.8 ns (fast_hot) after IBIAS reaches 25 µA, from ``signoff sim bench/design.toml bias_start --corner tt,slow_hot,slow_cold,fast_cold,fast_hot`` run on 2026-12-25 on the extracted core with rx_buffer's schematic.

The receiver is judged at five corners of process, supply, temperature and passives.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (°C)
     - res_high_po and capacitors
   * - tt
     - tt
     - 3.3
     - 27
     - typical
   * - slow_hot
     - ss
     - 3.0
     - 125
     - high
   * - slow_cold
     - ss
     - 3.0
     - -40
     - high
   * - fast_cold
     - ff
     - 3.6
     - -40
     - low
   * - fast_hot
     - ff
     - 3.0
     - 125
     - high

Six further crossings of process, supply and passives are run outside the sign-off, and their figures are kept in Crossings of process, supply and passives.

Electrical characteristics
--------------------------

Every testbench instantiates the whole receiver with 50 µA into IBIAS and 50 fF on OUT. The data testbenches drive INP and INN through 50 Ohm from sources with 150 ps edges (20 to 80 %, a linear ramp of 250 ps). The core is simulated from its extracted layout, with wiring capacitance only, and rx_buffer from its schematic with a 10 fF estimate for the route from CVT.

.. list-table:: Measurements
   :header-rows: 1

   * - Row
     - Testbench
     - Measurement
   * - receive_typical, bit_errors, bit_errors_500
     - prbs
     - PRBS7 with 20 preamble bits, then 127 counted bits sampled at the eye centre and compared with the reference at the best latency
   * - eye_width
     - prbs
     - one bit less the spread of the output crossings at VDD/2 around their mean phase, in UI
   * - supply_current
     - prbs
     - mean supply current, IBIAS included, over the counted bits at 400 Mb/s
   * - prop_delay
     - clock
     - input crossing to OUT at VDD/2, rising and falling edges apart, each the mean of three edges of a 200 MHz clock in each common-mode window (0.1, 0.8, 1.6, 2.4, 3.2 and 1.4 V), each window opening 25 ns after its step
   * - delay_spread
     - clock
     - largest less smallest delay over the first five windows, rising and falling edges apart
   * - duty_cycle, duty_cycle_tight
     - clock
     - high time of OUT over two periods in each window
   * - offset
     - offset
     - differential input at which OUT crosses VDD/2 in a DC sweep, as the mean and three sigma of 50 fixed-seed mismatch samples at tt
   * - cold_spare_leakage
     - cold_spare
     - larger pin current by magnitude, see Cold spare
   * - summing_high_level
     - levels
     - higher of OP and ON at the operating point, 0.1 V common mode and +100 mV, which must stay low enough to keep the PMOS pair saturated
   * - model_delay
     - model
     - largest error of the real-number model's delay against the transistors, see Real-number model
   * - model_parameter_drift
     - model
     - largest move of a fitted model parameter from the committed parameter file of the corner, each delay against its own value and the offset against the 100 mV smallest input
   * - core_delay
     - core_delay
     - input crossing to CVT's crossing of VDD/2 in the same direction, rising and falling edges apart, each the mean of three edges of the 200 MHz clock at 1.2 V, the drawn core loaded by rx_buffer; its limit of 1.05 ns is the core's share of the delay budget, the extracted receiver's 1.35 ns target less the buffer's 0.3 ns

.. include:: characteristics.rst

Typical characteristics
-----------------------

.. figure:: delay.png
   :alt: propagation delay against input common mode at each corner

   Propagation delay against input common mode, |delay_run|.

.. figure:: duty.png
   :alt: output duty cycle against input common mode at each corner

   Output duty cycle against input common mode, |duty_run|.

The step in delay between 1.4 V and 1.6 V comes from the hand-over from the PMOS pair to the NMOS pair, whose signal passes through the fold. A slow ramp of the common mode over the whole range is recorded in Common-mode ramp under the 200 MHz clock.

.. figure:: eye.png
   :alt: output eye folded on two unit intervals at the corner and common mode of the smallest eye at 400 Mb/s

   Output of PRBS7 at 400 Mb/s folded on two bits of the bit clock, |eye_run|.

.. figure:: supply.png
   :alt: supply current against input common mode at each corner

   Supply current with IBIAS at 400 Mb/s, |supply_run|.

.. figure:: offset.png
   :alt: fifty offset samples at each of three common modes with their three-sigma bounds

   Input offset of each mismatch sample, dashed at the mean plus and minus three sigma, |offset_run|.

Cold spare
----------

With VDD held at 0 V and IBIAS open, the cold_spare testbench takes both inputs to 3.3 V through 50 Ohm at 125 °C and reads the larger pin current once the nodes have settled. The figure in the characteristics shows that no DC path reaches the pins, because the inputs touch gates only. The kit's models have gate tunnelling switched off, so the figure says nothing about gate leakage.

Noise
-----

Noise is not simulated. Every testbench is a transient run, and ngspice's devices add no noise in a transient analysis, so the eye and the bit counts are noiseless and no noise figure is given.

Real-number model
-----------------

``model/lvds_rx.sv`` stands in for the receiver in the radio's chip simulations. It is one SystemVerilog module with the IP's pins, in which VDD, VSS, INP, INN and IBIAS are ``real`` and OUT is ``logic``. OUT follows the sign of INP - INN less the input offset, after the rising delay for a rising decision and the falling delay for a falling one. The offset and both delays are interpolated linearly on the input common mode, (INP + INN)/2 - VSS, between the five fitted points, and the common mode is taken when the decision changes. The duty cycle follows from the two delays: on a clock of period T the output is high for T/2 plus the falling delay less the rising delay.

The delay also falls as the input amplitude grows, so it is fitted at two amplitudes, ±100 mV and ±350 mV. For an edge decided at time t0 and common mode cm, the output changes at the time below::

   t = t0 + d_small(cm) + w (d_large(cm) - d_small(cm))
   w = (A - 0.1 V) / (0.35 V - 0.1 V), held between 0 and 1

Here A is the largest |INP - INN| reached since t0. While the edge is pending, every rise of A moves it, and an edge whose new time has already passed is taken at once, so an input that finishes its swing within the delay gets the delay of its full amplitude.

An input edge that arrives while the previous output edge is still pending cancels it, so a pulse shorter than the delay is lost. The receiver itself passes somewhat shorter pulses, shortened, so the model can hide a glitch that the receiver would pass. OUT is unknown (x) while VDD - VSS is below 3.0 V or IBIAS is below 25 µA, and it follows the input again one delay after both return, so the model does not show the receiver's start-up time after IBIAS arrives, which is given under Operating conditions. The loss and the return are each reported once with ``$warning``, because Verilator has no x on a logic output and OUT reads 0 there. A common mode more than 10 mV outside the fitted 0.1 to 3.2 V is reported once for each excursion, and the end point's values are used. A supply above 3.6 V is reported once.

The parameters of one corner are read at time zero from a text file. An instance reads the file named by its ``PARAMS`` parameter, else the one named by the plusarg ``+lvds_rx_params=PATH``, else ``lvds_rx_params.txt`` in the working folder. A missing file, a missing, repeated or unknown key, a wrong count of numbers, a word that is not a number, common modes or amplitudes that do not increase, an amplitude that is not positive, or a delay that is not positive stops the simulation with ``$fatal``. Lines that start with ``#`` are comments.

.. list-table:: Parameter file
   :header-rows: 1

   * - Key
     - Values
   * - corner
     - name of the corner
   * - cm_v
     - the five fitted common modes, V (0.1 0.8 1.6 2.4 3.2)
   * - vid_v
     - the two fitted amplitudes of INP - INN, V (0.1 0.35)
   * - rise_small_ns, fall_small_ns
     - rising and falling delay at each common mode at the smaller amplitude, ns
   * - rise_large_ns, fall_large_ns
     - the same at the larger amplitude, ns
   * - offset_mv
     - input offset at each common mode, mV (OUT rises once INP - INN exceeds it)

The files of the five corners ship in ``model/params/``, named ``lvds_rx_CORNER.txt``. They are written by ``make model``, which runs the model bench of the sign-off (``model/characterise.tcl``) at the five corners from the transistors with the extracted core and copies each corner's file. The bench runs the 200 MHz clock at the five common modes at each amplitude (the mean rising and falling delay of each window and its duty cycle) and a DC sweep of the differential input at each common mode (the offset). It then replays the pin voltages of PRBS7 at 400 Mb/s into the model in Icarus, at 0.1, 1.2 and 3.2 V common mode at ±100 mV and at 1.2 V at ±350 mV, and compares the mean delay of each edge with the transistors' over the 127 counted bits. The model_delay row holds the largest of those eight errors at each corner to 15 %. The bench also compares its fresh fit with the committed file of its corner, and the model_parameter_drift row holds the largest change to 1 %, so a circuit change that is not followed by ``make model`` fails the sign-off.

The model runs in Icarus Verilog 13 (``iverilog -g2012``) and in Verilator 5 (``verilator --binary --timing``), and ``verilator --lint-only -Wall --timing model/lvds_rx.sv`` reports no warning (``make lint``). Its one wait on a delay held in a variable carries a lint waiver for ZERODLY, because an edge due within 1 fs is taken at once and the wait is never zero.

Layout
------

The core is 117.35 x 194.2 µm, with rx_tailgen at the bottom and rx_input and rx_convert side by side above it. rx_buffer is not part of the drawn core and is simulated from its schematic. The floorplan, the matching of each device group and the wiring capacitance are given in Layout of the core.

.. figure:: rx_core_layout.png
   :alt: drawn core, rx_tailgen below, rx_input and rx_convert above

   The drawn core as laid out, from ``make layout_png`` run on 2026-12-24 on the GDS of the core's extraction.
