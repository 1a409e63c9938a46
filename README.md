# bakelite-rx

bakelite-rx is a rail-to-rail LVDS-class data receiver, a hard IP block for a satellite radio on SKY130 built from g5v0d10v5 transistors and res_high_po resistors. It turns a differential input of ±100 mV or more at any common mode from 0.1 V to 3.2 V into a CMOS level at 400 Mb/s, from one supply of 3.0 to 3.6 V over -40 to 125 °C. Its inputs touch gates only, so a cold spare with its supply at 0 V does not load the bus.

A complementary input pair covers the common-mode range. Its tail currents follow the common mode: a current switch that senses the PMOS pair's common source steers the master current from the P tail to the N tail 1:1, so the active pair always has the whole current and the tail sum stays put. The folded-cascode summing load carries a fixed current I0 plus half the tail sum, and the differential-to-single converter and its output device M1 are biased from a replica of that sum. The operating point, delay and duty cycle therefore hold through both pair hand-overs.

```
             +------------------------------- rx_core --------------------------+
 INP --------+-->+----------+  OP, ON   +------------+  CVT                     |   +-----------+
 INN --------+-->| rx_input |---------->| rx_convert |--------------------------+-->| rx_buffer |--> OUT
             |   +--+---^---+           +-----^------+                          |   +-----------+
             |  TAILP|   |TAILN, IFOLD,        | ISUM                           |       50 fF
             |      |   |VCASP                |                                 |
             |   +--v---+---------------------+--+                              |
 IBIAS ------+-->| rx_tailgen                    |                              |
             |   +-------------------------------+                              |
             +------------------------------------------------------------------+
```

## Results

Every figure below comes from `signoff run signoff/lvds_rx.toml` on 2026-12-24, on the schematic (transistor netlists with junction areas and estimated wire loads, no layout yet), over the corners tt, slow_hot, slow_cold, fast_cold, fast_hot and fast_hot_rhigh. The offset is the three-sigma value of 50 fixed-seed mismatch samples at tt.

| Row | Limit | Worst | Where |
|---|---|---|---|
| PRBS7 at 400 Mb/s, bit errors (0.1, 1.2, 3.2 V) | 0 | 0 | every corner |
| Horizontal eye at 400 Mb/s | ≥ 0.6 UI | 0.955 UI | slow_hot, 3.2 V |
| Duty cycle, 200 MHz clock (five common modes and 1.4 V) | 45 to 55 % | 52.5 % (least 48.5 %) | slow_hot |
| Propagation delay, rising and falling | ≤ 1.5 ns | 1.451 ns | slow_hot |
| Delay spread over the five common modes | ≤ 300 ps | 169 ps | fast_hot_rhigh |
| Input offset, three sigma, untrimmed | ≤ 30 mV | 9.35 mV | tt, 0.1 V |
| Supply current with IBIAS, tt, 400 Mb/s | ≤ 3.5 mA | 2.24 mA | tt, 3.2 V |
| Cold-spare pin current, VDD = 0 V, inputs at 3.3 V, 125 °C | ≤ 1 µA | 5e-11 µA | slow_hot |
| Summing-node high level, 0.1 V common mode | ≤ 0.8 V | 0.60 V | fast_hot_rhigh |
| PRBS7 at 500 Mb/s (stretch) | 0 | 0 | every corner |
| Duty cycle within 50 ± 3 % (stretch) | 47 to 53 % | 52.5 % | slow_hot |
| Model delay against the transistors | ≤ 15 % | not built | |

The propagation delay at slow_hot has only 49 ps of margin before any layout parasitics, so it is the first figure that the corner and layout work must watch. The cold-spare bench shows that no DC path reaches the pins. The kit's models have gate tunnelling switched off, so it says nothing about gate leakage. Nothing in the receiver is self-biased (every bias is a mirror of IBIAS) and it has no feedback amplifier, so there is no start-up or loop-stability row.

## Use

On a machine of this project's kind (ngspice, the SKY130 kit under `PDK_ROOT` and the `signoff` command installed), the first command below installs Tcl and make, then receives PRBS7 at 400 Mb/s at tt at 0.1, 1.2 and 3.2 V common mode, printing the errors, the eye and the supply current of each run. The second runs the tests of the measurement scripts.

```
apt-get install -y tcl make && make receive
make test
```

`make bench BENCH=clock CORNER=slow_hot` runs one bench at one corner, and `make signoff` runs the whole sign-off (about 6 minutes on 8 cores).

The project needs the `signoff` command, which judges every row of the specification over the corners and mismatch. Only a run whose last line reads SIGNOFF PASS is signed off. Items not yet met or not yet built are listed in `signoff/pending`, and while any stands there the verdict is SIGNOFF OPEN.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 3.0 to 3.6 V, 0 V in a cold spare |
| VSS | ground | substrate ground |
| INP, INN | input | data, ±100 mV or more, common mode 0.1 to 3.2 V, gates only, no termination |
| IBIAS | input | master current, 50 µA sourced into the pin |
| OUT | output | CMOS data, high when INP is above INN, drives 50 fF |

## Blocks

Each block is a hand-written SPICE subcircuit in `netlist/`. `rx_core` (the part to be drawn) and `lvds_rx` only connect the four leaf blocks.

| Block | Ports | Contents |
|---|---|---|
| rx_input | VDD VSS INP INN TAILP TAILN IFOLD VCASP OP ON | PMOS and NMOS pairs, fold sources, PMOS cascodes, 1.2 kΩ res_high_po loads |
| rx_tailgen | VDD VSS IBIAS TAILP TAILN IFOLD VCASP ISUM | master mirror, P tail, current switch and its reference, steering mirror, replicas |
| rx_convert | VDD VSS OP ON ISUM CVT | PMOS pair on a mirror load, output device M1 with its ISUM-replica load |
| rx_buffer | VDD VSS CVT OUT | two inverters, the second drives 50 fF |
| rx_core | VDD VSS INP INN IBIAS CVT | rx_input, rx_tailgen and rx_convert |
| lvds_rx | VDD VSS INP INN IBIAS OUT | rx_core and rx_buffer |

The bias ports between the blocks carry currents in fixed ratios to the tails, all derived from IBIAS.

| Port | Kind | Value |
|---|---|---|
| TAILP | current into the PMOS pair's sources | 0.4 mA less the switch current |
| TAILN | current out of the NMOS pair's sources | the switch current, 0 to 0.4 mA |
| IFOLD | current sunk by rx_tailgen from rx_input's fold-reference diode | (I0 + N tail)/5, with I0 = 0.1 mA |
| VCASP | voltage, PMOS cascode gate | sets the fold nodes about 0.6 V below VDD |
| ISUM | current sunk by rx_tailgen from rx_convert's bias diode | (P pair + N tail)/8, 50 µA |

## Verification

Each bench is a plain ngspice deck in `bench/` that instantiates the whole receiver, driven through 50 Ω sources with 150 ps edges into 50 fF and fed 50 µA of master current.

| Bench | Drive | Figures |
|---|---|---|
| prbs | PRBS7, 20 preamble bits then 127 counted bits, at `bitrate` and `vcm` | bit_errors, eye_ui (from `bench/prbs_post.tcl`), supply_ma |
| clock | 200 MHz clock at 0.1, 0.8, 1.6, 2.4, 3.2 and 1.4 V in one run, each window 25 ns after its step | duty_pct, delay_ns (rising and falling), delay_spread_ps |
| offset | DC sweep of the differential input at `vcm` | offset_mv |
| cold_spare | VDD at 0 V, IBIAS off, both pins at 3.3 V through 50 Ω | input_current_ua |
| levels | operating point at 0.1 V common mode with ±100 mV | summing_high_v |
| stage | first-stage gain and bandwidth over the common mode (no row) | dc_gain, bandwidth |
| operating | operating points of the pairs, tails, switch and fold path (no row) | tail_sum_ua |

The PRBS stimulus `bench/prbs_stimulus.inc` is generated by `bench/prbs_stimulus.tcl` (`make stimulus`). The error count and eye come from `bench/prbs_post.tcl`, whose tests in `tests/` run on inputs in `tests/cases/` that `tests/cases/make_cases.tcl` writes. A planted fault in `tests/faults/` puts the INP pin on a p+ diffusion and must fail the cold-spare row.

The sizing of the pairs and tails is derived in `doc/sizing.rst`, the design review of the plan is in `doc/design_review.rst`, and each design failure met on the way has a note in `doc/failures/`.
