Design review
=============

The plan of the receiver was reviewed before any circuit was drawn. Each finding below was worked out by hand from the kit's model parameters, with a concrete failing case, and the plan was changed to fix it. No limit of the specification was eased. A second reading of the plan and the specification added R1 and R2. A second review, of the revised plan against the first cut's measured figures, added DR14 to DR20, and the repairs made for them added R3 to R5. The real-number model and the datasheet added R6 to R8. A third review, of the signed-off receiver tried as a new user and as a chip integrator would, added DR27 to DR30 (DR21 to DR26 wait for the power-down and fail-safe work), and the repairs made for them added R9 to R13. The last column names the row of ``signoff/lvds_rx.toml`` or the run that holds each fix.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With a steering ratio above about 1.35, the P tail's current still flows through the switch while the fold sources carry the larger N tail, so the supply at tt and 3.2 V common mode reaches 4.3 mA or more.
     - serious
     - The switch returns the P tail's current to the N tail 1:1, and the supply budget is written at 3.2 V.
     - ``supply_current`` at 3.2 V (prbs bench, tt)
   * - DR2
     - At slow_cold and 3.0 V the window where both pairs conduct runs only from about 1.22 V to 1.55 V, and the rows' 1.2 V and 1.6 V sit on its edges, so a switch that starves both pairs in between would pass.
     - serious
     - The switch gate reference is the midpoint of an NMOS replica (lower edge) and a PMOS replica from VDD (upper edge), and the clock bench adds a 1.4 V window at every corner.
     - ``duty_cycle`` and ``prop_delay`` at 1.4 V (clock bench); the slow common-mode ramp is still to be built
   * - DR3
     - A 0.1 V overdrive needs W/L of several hundred in the pairs and tails, which loads each input pin with 0.5 to 0.8 pF and each summing node with up to 0.3 pF. The offset budget's small devices would close the window.
     - serious
     - Pairs and tails are sized from the window first, and their capacitance is carried into the delay budget.
     - the sizing note (Sizing of the input pairs and tails); ``prop_delay`` and ``delay_spread`` at slow_hot
   * - DR4
     - Fold nodes within 0.25 V of VDD need fold sources about 1 mm wide, whose 0.85 pF slows only the NMOS path, so delays above 1.6 V exceed those below by up to 0.35 ns.
     - serious
     - The fold nodes sit 0.6 V below VDD, set by a resistor and a cascode replica, so the fold sources stay narrow.
     - ``delay_spread`` at every corner; the clock bench at 3.2 V at fast_hot
   * - DR5
     - At slow_hot a converter pair at 0.45 V overdrive is only partly switched by the first stage, and the total delay reaches 1.1 to 1.7 ns against 1.5 ns.
     - serious
     - The converter pair runs at 0.2 V overdrive or less and ends in the tracked output device M1, which drives the buffer near both rails.
     - ``prop_delay`` at every corner
   * - DR6
     - A converter output taken from the mirror swings only to about 1.5 to 1.8 V, so the first inverter trips near the NMOS threshold and the duty cycle is off by 7 to 12 %.
     - serious
     - M1, matched to the mirror diode and loaded by a PMOS replica of ISUM, trips at the mirror voltage and swings near both rails.
     - ``duty_cycle`` at every corner and common mode
   * - DR7
     - A summing load of NMOS diodes sits too high for the PMOS pair with a gain below 1, and NMOS current sinks would need a common-mode loop.
     - serious
     - The summing loads are res_high_po resistors.
     - ``offset`` at 0.1, 1.2 and 3.2 V; ``eye_width`` at 0.1 V
   * - DR8
     - A model compared at one common mode can be 23 % off at 3.2 V and still pass.
     - serious
     - The model is fitted at the five clock common modes and compared on PRBS7 at 0.1, 1.2 and 3.2 V.
     - ``model_delay``, pending until the model is built
   * - DR9
     - At fast_hot and 0.1 V the PMOS pair leaves saturation if the summing node rises above about 0.84 V.
     - minor
     - The high level is bounded at 0.8 V (see R1).
     - ``summing_high_level``; ``offset`` and ``eye_width`` at 0.1 V
   * - DR10
     - A PRBS record that ends too early, or a fixed latency, could hide errors.
     - minor
     - The run ends 2 ns after the last counted bit, fewer than 127 counted bits is an error, and the latency search is free.
     - the measurement tests (``tests/prbs_post.test``)
   * - DR11
     - Each common-mode step in the clock bench restarts the bias.
     - minor
     - Each window opens 25 ns after its step, is fixed in time, and a missing edge fails the run.
     - the clock bench itself
   * - DR12
     - A signed cold-spare figure could hide a source current, and the kit's models have no gate tunnelling.
     - minor
     - The larger pin current by magnitude is printed, and the datasheet states that the bench shows only the absence of a DC path.
     - ``cold_spare_leakage``; the planted fault ``input_pin_on_diffusion``
   * - DR13
     - The whole sign-off could exceed the CI time.
     - minor
     - Planted faults aim at short benches, and the CI log records the run time.
     - the CI log
   * - R1
     - Every sign-off corner paired fast transistors with low resistors. With high resistors at fast transistors, 125 C and 3.0 V the same summing load sits about a third higher.
     - serious
     - The summing-node high level is a row held at every corner. fast_hot now pairs fast transistors with high resistors and capacitors, so the sixth corner that first carried this case (fast_hot_rhigh) is gone.
     - ``summing_high_level`` and every other row at ``fast_hot``
   * - R2
     - No block supplied the fold sources' fixed current I0 or the cascode gate bias, so at 0.1 V common mode the fold sources would have had no reference.
     - serious
     - The tail generator sinks IFOLD = (I0 + N tail)/5 from the fold-reference diode and supplies VCASP, both derived from IBIAS.
     - ``bit_errors`` and ``offset`` at 0.1 V, where the N tail is zero
   * - DR14
     - The first cut's delay was 1.45 ns at slow_hot with no wiring. With the drawn-wire estimates (OP and ON 60 fF, DRIVE 15 fF, CVT 25 fF) it reached 1.594 ns. DRIVE fell to near 0 V and took 0.48 ns to climb back to the mirror voltage, and the converter device's Miller capacitance loaded OP alone.
     - serious
     - The wire estimates are in the schematic. A resistor from DRIVE to the mirror node holds DRIVE within about 0.35 V of the mirror voltage on both edges, the converter pair is halved, its current and M1's doubled, and the loads are 1.03 kOhm. The worst delay on the schematic was 1.253 ns at the corners and 1.272 ns at the crossings, and on the extracted core it is 1.251 ns (fast_hot) and 1.284 ns (sf_hot). The stage shares before and after are in the sizing note.
     - ``prop_delay`` at every corner; ``make split``; ``make crossings``
   * - DR15
     - CI's five corners leave out the crossings that were slowest in the first cut (fs at 3.0 V and 125 C, ss with low resistors).
     - serious
     - The configuration keeps five corners. ``make crossings`` runs the clock and prbs benches at six crossings, on the schematic and on the extracted core, and writes every row's figure to the crossings record.
     - ``make crossings`` (doc/crossings.rst)
   * - DR16
     - Once the core carries its layout, a planted fault that patches only a core netlist no longer reaches the extracted netlist that the benches simulate.
     - serious
     - A fault in a drawn block patches its netlist and its layout script together and rebuilds the layout, so LVS still matches and the extraction carries the slip. Benches that probe devices by name are design tools run with ``--schematic``.
     - the faults check of ``signoff run``
   * - DR17
     - The P tail (200/1) lost 13 % as TAILP rose to the switch's clamp, and ISUM, built as the P replica less the switch replica plus the switch replica, stayed constant. A cascode on the tail would close the window's upper edge at slow_cold.
     - serious
     - The P tail, its unit and the ISUM replica are 4 um long and the steering mirror 2 um. The tail sum spreads by 4.4 % at most and ISUM, now one tail unit, stays within 4.7 % of it at every corner.
     - ``make operating`` (the sizing note); ``duty_cycle`` and ``prop_delay`` at 1.4 V
   * - DR18
     - VREF sat on about 48 kOhm, and the switch coupled TAILP into it. After a 0.8 to 1.6 V step it took tens of nanoseconds to return, against a clock window that opens 25 ns after the step.
     - minor
     - VREF is the midpoint of one diode and resistor branch with 10 kOhm a side. At slow_cold it is back within 10 mV 11.9 ns after the step (22.4 ns at tt).
     - ``signoff sim bench/design.toml vref_step --schematic``; the clock bench at 1.6 V at slow_cold
   * - DR19
     - CVT's edges kick ISUM and VREF by about 18 mV per fF of coupling.
     - minor
     - ISUM, VREF and the input nets are drawn away from CVT, which stays at the converter's east edge. The extraction gives 1.05 fF from CVT to ISUM inside rx_convert and none to OP, ON or VREF, and ISUM's strap in the top cell runs 20 um from CVT.
     - the extracted clock bench (duty and delay)
   * - DR20
     - The limits copy still paired fast_hot with low resistors.
     - minor
     - The lock was copied again, and fast_hot_rhigh was dropped.
     - ``signoff lock``
   * - R3
     - The window replicas of the first cut carried 10 uA each while the 200 kOhm divider between them drew (VU - VL)/200 kOhm, about 4 to 9 uA, so each edge moved with the supply.
     - minor
     - One branch carries both diodes, sized for equal overdrive, so a change in the branch current moves both edges alike and the midpoint stays within 13 mV of the window's centre.
     - ``signoff sim bench/design.toml window --schematic``
   * - R4
     - Layout ratios of the converter's mirrors were not whole numbers of fingers (2, 26 and 19.5 um).
     - minor
     - The ISUM mirror is 1, 13 and 10 fingers of 2 um, and M1 is 17 fingers of 2 um against the mirror diode's 11, so both ratios stay 1.5.
     - LVS of the drawn core
   * - R5
     - A slow common-mode sweep could starve both pairs between the clock bench's fixed points.
     - minor
     - ``make cm_ramp`` runs the 200 MHz clock on a 0.1 to 3.2 V ramp over 1.24 us at slow_cold and fast_hot and records every period.
     - ``make cm_ramp`` (doc/cm_ramp.rst)
   * - R6
     - The model interpolates its delay linearly between the five fitted common modes. Inside the hand-over, where both pairs conduct, the transistors are faster than the straight line between 0.8 V and 1.6 V, so the model reads 2.9 to 4.6 % slow at 1.2 V on PRBS7 (worst 4.603 % at fast_hot, rising edge, ``signoff run signoff/lvds_rx.toml``, extracted core, 2026-12-24). At 0.1 V and 3.2 V, where it is fitted, it is within 0.5 %.
     - minor
     - None needed. The error is within the 5 % target of the model and a third of the specification's 15 %, and the fit stays at the five clock common modes that the characterisation names.
     - ``model_delay`` at every corner
   * - R7
     - The planned model fault, a wrong replica ratio in the switch reference that starves the pairs near 1.2 V, cannot be built in this circuit. The window measured with the switch forced off and on is 0.97 to 1.79 V wide at slow_cold and wider elsewhere, so both pairs conduct at 1.2 V wherever VREF sits. Single-digit slips in xpu, xnl, xru, xrl and xsw moved VREF by up to 0.68 V, yet the delay at 1.2 V stayed within 3.5 % of the straight line between 0.8 V and 1.6 V (a scratch clock deck at 0.8 to 1.6 V on the schematic, five corners, 2026-12-24, not kept).
     - minor
     - The planted model fault is a digit dropped from the N tail's width (48/2 for 480/2, netlist and layout script together). The NMOS path slows from the hand-over up, so the model fitted at 0.8 V and 1.6 V misses the transistors at 1.2 V. Under the fault the model bench reads 26.2 % at slow_hot, 41.9 % at slow_cold and 28.6 % at fast_hot, against 12.1 % at tt and 4.2 % at fast_cold (``signoff run signoff/lvds_rx.toml --only faults``, extracted, 2026-12-24). The same slip also fails prop_delay, delay_spread and duty_cycle. fast_cold, whose hand-over lies above 1.6 V, moves least.
     - the faults check, ``spec:model_delay``
   * - R8
     - The sign-off's values file labels every row of the models configuration schematic, because rx_buffer has no layout, although each deck simulates the extracted rx_core.
     - minor
     - The datasheet takes the source of each row from the cells that each deck simulated, and writes rx_core extracted with rx_buffer schematic.
     - ``make datasheet`` (doc/characteristics.rst)
   * - DR27
     - The model had no dependence on the input amplitude and was fitted at +-100 mV only, so on PRBS7 at 400 Mb/s, 1.2 V and +-350 mV it ran slow against the extracted transistors by 15.3 % (rising) and 15.8 % (falling) at slow_hot and 15.1 % at fast_hot, a case the model row never compared.
     - serious
     - The model bench fits each delay at +-100 and +-350 mV at the five common modes, and the model takes its delay from the largest input amplitude seen since its last decision, interpolated on the amplitude (an edge taken as late as the fit allows, or at once if that time has passed). The bench compares at 1.2 V and +-350 mV as well. Its error there is 4.8 to 6.7 % (worst 6.677 %, slow_cold, falling, ``signoff run signoff/lvds_rx.toml``, extracted core, 2026-12-24), against 15.8 % before.
     - ``model_delay`` at every corner; the model tests ``model_vid_*`` (200 mV between the fitted amplitudes)
   * - DR28
     - On a fresh clone ``make receive`` stopped with "there is no file build/layout/rx_core.mag", and ``make layout`` exited 0 when a Magic script failed, since Magic prints the error and exits 0, so a stale cell could be signed off.
     - serious
     - Every target that simulates depends on ``layout``, which starts from an empty build/layout, runs each script with no standard input, and fails when a log line starts with ``Error`` or the cell is not written.
     - ``tests/layout.test`` (a misspelt generator and a removed save line, each over a stale cell); the README's two commands in a fresh clone with an empty HOME
   * - DR29
     - ``verilator --binary --timing`` stopped on ZERODLY, so the model built only with ``--no-sched-zero-delay``; in Verilator OUT read 0 with no supply or bias and nothing said why; the ``+lvds_rx_params`` plusarg overrode every instance's PARAMS.
     - minor
     - The one zero-delay wait carries a lint pragma with its reason, the model reports loss and return of supply or bias with ``$warning``, and an instance reads its PARAMS before the plusarg. The model's testbench runs in Icarus and in Verilator with plain options; the case that checks x on supply loss fails in Verilator by design and stays a listed miss.
     - ``tests/lvds_rx_model.test`` in both simulators; ``make lint``
   * - DR30
     - ``core_delay`` took CVT's first crossing in either direction and used the receiver's 1.5 ns, so it could not fail before ``prop_delay``.
     - minor
     - The deck takes CVT's crossing in the input's direction, and the limit is the core's share of the plan's delay budget, 1.05 ns (the extracted receiver's 1.35 ns target less 0.3 ns for the buffer). Worst 0.8807 ns at slow_hot (``signoff run signoff/rx_core.toml``, extracted, 2026-12-24).
     - ``core_delay`` (rx_core)
   * - R9
     - A chip team had no model parameters without a 20-minute sign-off of its own, and nothing tied a fit to the circuit it came from.
     - minor
     - ``make model`` writes the five corners' files into model/params/, each naming its generator in its first line. The model bench prints how far its fresh fit has moved from the committed file, the project's ``model_parameter_drift`` row, at most 1 %: 0.000 % at every corner in the run of 2026-12-24.
     - ``model_parameter_drift`` at every corner
   * - R10
     - In .ci/run a Tcl package check piped to ``tclsh`` passed when the package was missing, since tclsh exits 0 on an error in a script read from a pipe.
     - minor
     - The checks name /dev/stdin as the script, which makes tclsh exit 1 on the error, and .ci/run and the datasheet target install tcllib where it is missing.
     - .ci/run on a clean clone with an empty HOME
   * - R11
     - The datasheet generator was the largest file of the project (1,274 lines), with its own TOML, JSON and CSV readers, and the README repeated the pins and blocks of the datasheet.
     - minor
     - The generator reads report.json with tcllib's json, values.csv with its csv and its options with cmdline, and takes each row's limit and text from the run's own table rather than the configuration, in 597 lines. The README keeps the generated table alone and points to the datasheet.
     - ``tests/datasheet.test``; ``make datasheet``
   * - R12
     - Bench decks named the supply and the load in two ways each and left the thread count to the configuration; netlist comments gave 1.2 kOhm for the input loads and about 20 ns for PB to settle.
     - minor
     - Every deck names ``vsup`` and ``cout`` and sets num_threads=1 in its control block. A scratch ngspice run of one load resistor on its own (schematic, tt, 27 C, 2026-12-24, deck not kept) gives 1032.6 Ohm; the new bias start bench gives PB within 10 mV 150.7 ns (tt), 127.1 ns (slow_cold) and 170 ns (fast_hot) after IBIAS reaches 25 uA (``signoff sim bench/design.toml bias_start``, extracted core, 2026-12-24). The comments now give those figures.
     - ``signoff sim bench/design.toml bias_start``
   * - R13
     - The model's delay error at 1.2 V and +-350 mV is 6.1 to 6.7 % at slow_hot and slow_cold, above the 5 % target that R6 set, although within the specification's 15 %. The transistors are faster than the straight line between the fitted 0.8 and 1.6 V common modes, and more so at the larger swing.
     - minor
     - None in this release; the model row's limit is the specification's and holds with a margin of 8.3 %. A fit point at 1.2 V is the likely remedy; it was not tried.
     - ``model_delay`` at every corner
   * - R14
     - The datasheet said the circuit loses pulses shorter than the model's delay, and gave no start-up time.
     - minor
     - Sentence corrected. The bias start bench ramps the supply first, and the datasheet gives its times.
     - ``signoff sim bench/design.toml bias_start``
