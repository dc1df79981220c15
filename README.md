# lunro

lunro is the error front end of a digitally controlled buck converter, a hard
macro on SKY130. It turns the error between the divided output VFB and the
reference VREF into a 5-bit signed code every 500 ns, 15 mV a code, from -240 to
+225 mV. A source-degenerated pfet_01v8 pair splits its tail current between two
matched current-starved five-stage ring oscillators, and free-running counters
take the difference of the two ring counts over each sample. Two counts make one
code. Supply disturbance moves both rings alike and cancels in the difference,
and the ring phase left at the end of each sample is carried into the next, so
the quantisation error is first-order shaped. Window comparators flag VFB at
VREF +-45 mV, and a bias block with start-up and power-down lets the macro sleep
during pulse skipping.

```
        +--------------+ VNA (VREF side) +--------+ RA +----------+ CKA +-----------------+
 VFB -->| lunro_pair   |---------------->| ring A |--->| restorer |---->| lunro_logic     |
 VREF ->| split tail,  | VNB (VFB side)  +--------+ RB +----------+ CKB | Gray counters,  |-- CODE[4:0]
        | R between    |---------------->| ring B |--->| restorer |---->| D, carry, sat,  |-- VALID
        | the sources  |                 +--------+    +----------+     | VALID           |
        +------^-------+ VNA,VNB +--------------+                       +--------^--------+
 IREF +--------+-----+ -------->| lunro_window |-- WIN_HI, WIN_LO           CLK, EN, RST_N
 EN ->| lunro_bias   |-- VBN -->| two comps    |
      +--------------+          +--------------+
```

Ring A runs on the VREF-side branch. A pfet carries less current as its gate
rises, so a positive dV speeds ring A, slows ring B and gives a positive code.

The ports, operating conditions, the results at each corner with the model's
parameters, the linearity, ripple and noise records and the plots are in
[doc/datasheet.md](doc/datasheet.md).

## Getting started

On a machine of this kind (the EDA tools, the sky130A PDK under `$PDK_ROOT` and
OpenROAD-flow-scripts under `$FLOW_HOME` installed), a fresh clone needs only
two commands. Each builds what it needs first: the logic's d_cosim library and
counter netlist, the drawn core with its extraction, and the Python packages
(numpy and pytest, with pip).

| command | what it runs | time on 8 cores |
|---|---|---|
| `make sim` | the nine-input conversion at tt, one ngspice run, with a line every 30 s while it simulates | about 35 minutes (convert9 read 2,175 CPU-s in the CI run of 90d2da8) |
| `make test` | the unit tests and `signoff run` on both configurations, as CI does | about 60 minutes (3,621 s in the CI run of 90d2da8) |

`make sim` ends with the four codes at each input, and `make test` with each
configuration's verdict.

## Results

The figures below come from one run: `.ci/run` in a fresh clone of commit
90d2da8 with an empty HOME and a read-only copy of shared/ beside it, on this
8-core machine, 2026-12-21 (`signoff run` on both configurations, logs in
build/signoff/). The core (pair, tail, loads, the rings' sinks and presets,
rail capacitors, both rings and the wake-up circuit) is simulated from Magic's
extraction of its layout. The level shifter, bias, restorers and window are
not drawn and are simulated from their schematics, which is why signoff labels
every row "on the schematic". The model rows compare the real-number model
with those transistors.

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code_typical, nine inputs, worst mean error | 1 LSB | 0.50 | | |
| code_corners, five inputs, worst mean error | 1 LSB | 0.25 | 0.25 | 0.25 |
| offset, mean +- 3 sigma of 30 samples | +-15 mV | -3.6 to +5.3 | | |
| supply_ripple at -240 mV, worst shift of the unquantised code | 1 LSB | 0.047 | 1.139 (missed, pending) | 0.055 |
| window_high, rising and falling trip | 25 to 65 mV | 56.4, 36.5 | 56.0, 36.7 | 57.9, 36.7 |
| window_low, rising and falling trip | -65 to -25 mV | -56.6, -36.8 | -56.2, -36.8 | -58.0, -36.8 |
| wake_up | 2 us | 1.71 | 1.75 | 1.78 |
| wake_valid_codes | 0 | 0 | 0 | 0 |
| startup, tail current ratio | 0.9 to 1.1 | 1.000 | 1.000 | 0.998 |
| active_power | 300 uW | 187.4 | | |
| powerdown_current | 1 uA | 0.003 | | 1.96 (stretch row, 5 uA) |
| model_agreement, model against transistors at nine inputs | 1 LSB | 0.040 | 0.221 | 0.088 |
| model_inl (stretch) | 0.5 LSB | 0.018 | 0.152 | 0.001 |
| logic_bench, logic_reset: failures, unknown outputs | 0 | 0, 0 | | |
| logic_setup_slack, logic_hold_slack, logic_route | 0 ns, 0 ns, 0 | 0.218, 0.208, 0 | | |
| ring_kick (project row), worst kick | 5 mV | 2.41 | 2.47 | 2.08 |
| wake_settle (project row), s at -240 and +225 mV | 0.5 us | 0.459, 0.450 | 0.497, 0.480 | 0.535, 0.524 (missed, pending) |
| node_low, node_high (project rows), worst node | -0.3 V, +0.3 V over VDDA | -0.134, 0.247 | -0.153, 0.220 | -0.107, 0.232 |
| split_gain at both supply splits (project row) | 213.4 to 320 kHz/mV | 269.4 to 269.9 | 262.3 to 264.8 | 269.6 to 274.6 |
| split_offset at both supply splits (project row) | +-15 mV | 0.81 to 0.85 | 0.79 | 0.89 to 0.90 |
| split_clocks, swing over VDDD (project row) | at least 0.95 | 1.029 | 1.020 | 1.006 |
| split_powerdown (project row) | 1 uA | 0.004 | | |
| restorer_clocks, missed clock edges at -240 and +225 mV (project row) | 0 | 0 | 0 | 0 |
| window_hysteresis_high and _low (project rows) | 5 to 10 mV | 7.2, 7.3 | 6.3, 6.3 | 8.5, 8.5 |
| window_centre_high and _low (project rows) | +-42 to 48 mV | 44.5, -44.5 | 43.6, -43.7 | 44.4, -44.4 |
| window static trips, mean +- 3 sigma of 30 samples (project rows) | 25 to 65 mV | rising 38.5 to 59.3, falling 31.0 to 51.9 (upper); rising -58.5 to -37.7, falling -51.2 to -30.4 (lower) | | |
| core_code (lunro_core.toml), core5 | 1 LSB | 0.113 | 0.097 | 0.125 |

CI prints `signoff/pending`, the rows and parts not met or not built, and
both configurations end in SIGNOFF OPEN because of them. In this run
signoff/lunro.toml missed supply_ripple at ss_cold and wake_settle at ff_hot,
both on the pending list. The four planted faults of a CI run (window_ratio,
gray_decode, restorer_latch and tail_hold in signoff/lunro.toml) were all
caught, and so was core_cap_net in signoff/lunro_core.toml; restorer_latch_model
runs with `--release` only. The
300-sample offset run, the crossed corners, the runs the review asked for and
the cost of CI are in doc/notes (offset-300.md, crossed-corners.md,
review-runs.md, cost.md).

## Design

Each branch of the degenerated pair ends in a diode load, an nfet_01v8_lvt of
240/2 um over 8 kOhm of res_high_po. Each ring copies its branch once, through a
sink made of two such units, so its current is twice the branch current, about
20 uA at dV = 0. The ring is five inverters between VDDA and a rail VG that the
sink pulls down, with 6.5 pF of MIM from VG to VDDA. The ring draws its own
current from VG, so it runs at f = I / (C V_ring), near 97 MHz at tt on the
extracted core. V_ring is set by the body-biased thresholds of the ring's own
devices, so the ring's gain moves by less than 4 % over corners and supply
(`doc/notes/ring-topology.md`). The only matched path of the ring current is the
load and its copy, and the ring's own devices enter through the mean threshold
of ten of them, which is what brought the offset from 35 mV to under 2 mV
(sigma). A falling edge dumps about 45 fC into VG, which the capacitor holds to
about 2 mV, and the ring answers a change of current with a time constant near
0.1 us.

The first stage of each ring is a NAND with a signal run, so the ring stops at
its rails without a fight. When EN rises with the supplies up, two pfets on VBP
charge VNA and VNB at about four times the branch current until a detector on
the loads' common mode trips, and only then does run rise. A ring that ran
while its sink was still off would pump VG up and stall, and it took 0.85 us to
recover at ss_cold (`doc/notes/wake-precharge.md`). While the ring waits, a follower (one nfet
with its gate and drain at VDDA) feeds VG against the sink, so the ring starts
near its final rate. VG is held at VSSA in power-down
(`doc/notes/wake-range-ends.md`). A cross-coupled pmos-input level shifter on
two adjacent taps restores each ring onto VDDD.

VDDA and VDDD are independent supplies, and either may be 0.36 V above the
other. EN arrives on VDDD and is shifted onto VDDA once, in lunro_level, and
every VDDA gate takes its output. The restorers drive their VDDD output from the
latch side that is low while the ring is stopped, and the window latches its
flags onto VDDD, so no VDDD device is left half on in power-down
(`doc/notes/supply-split.md`). Every internal node of the bias, the pair and the
wake-up circuit stays within 0.3 V of the rails through a wake-up and a
power-down. The bias kicks its mirrors for about 30 ns at EN, and it raises
HOLD_N, which releases the tail's mid nodes, only once the kick is over
(`doc/notes/node-excursion.md`).

The core (pair, tail, loads, sinks, rail capacitors and both rings) is drawn by
`layout/lunro_core.tcl` from the kit's device generators (`make layout`); the
picture is `doc/lunro_core_layout.png`. The pair is common-centroid with dummies,
the tail halves, the loads with their copies and the degeneration resistors are
in common-centroid groups, and each ring has its own row and routing channel,
stage k of ring A above stage k of ring B, so that no wire of one ring crosses a
track of the other (`doc/notes/core-ring-lock.md`). The benches simulate Magic's
extraction of the core with each transistor's fingers merged into one device
(`scripts/merge_fingers.py`), because the finger-by-finger netlist cost three
times as much to simulate.

The real-number model (`rtl/lunro_model.sv`) runs each ring at
f0 (1 + s (VDDA - 1.8 V)) +- (KADC x + k3 x^3) / 2 with x = dV - offset, and
integrates each ring's phase exactly between events, so it gives its exact mean
code with no counting residue. Its bench (`scripts/lunro_model.py`, bench model)
fits the five parameters to the extracted core at each corner from levels
between the nine inputs, each measured over whole beats of the two rings so
that any pull between them within a beat cancels, and then compares the model
with the transistors at the nine inputs. The logic bench drives the RTL
from the model in Icarus, and `flow/run.sh` takes the logic through the stock
OpenROAD flow. The two ring counters are one module instantiated twice; the
kit's adder map made their increment too slow at the slow corner, so the flow
lets abc map it (`doc/notes/flow-adder-map.md`).

## Layout of the project

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block: lunro_level, lunro_bias, lunro_pair, lunro_ring, lunro_restorer, lunro_window, lunro_decap, and the parents lunro_core and lunro_afe |
| layout/ | the Magic script that draws lunro_core, the configuration that extracts it, and its picture script |
| rtl/ | the conversion logic in SystemVerilog, its d_cosim wrapper, the counters that are also synthesised to kit cells, and the real-number model |
| flow/ | the configuration, constraints and script that take the logic through OpenROAD-flow-scripts |
| benches/ | plain ngspice testbenches, one a row of the specification, the runs the reviews asked for, and the fixture, supplies and loads they share |
| study/ | block runs of the ring topologies and the crossed corners, outside sign-off |
| scripts/ | measurement scripts that benches run after ngspice, and the finger merge of the extracted core |
| signoff/ | the sign-off configurations (lunro.toml and, for the drawn core, lunro_core.toml), the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts, the Icarus test of the logic, and the planted faults |
| doc/ | the datasheet and its plots, the design review table and notes on design failures |

## Tools

The sign-off tool `signoff` is needed; the project does not ship it. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list in `signoff/pending`, which
CI prints.

Besides it: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with
read_slang, Magic, Netgen and KLayout, OpenROAD with OpenROAD-flow-scripts under
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and
pytest, and matplotlib for `make datasheet`, which installs it.

## Commands

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs the nine-input conversion at tt, then prints each input with its four codes and their mean |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make layout` | draws the core, extracts it and merges its fingers; `make layout-png` redraws the picture |
| `make headroom` | DC sweep over the nine inputs at ss_cold and ff_hot, printing the pair and tail voltages, then each ring's VG and sink voltage from a transient through the same inputs |
| `make ring-study` | one ring with its current path, both topologies and the first cut, at five corners and on 30 samples |
| `make crossed` | offset, startup, window and convert5 at the crossed corners |
| `make offset-300` | the offset bench on 300 mismatch samples at tt |
| `make overrange` | VFB = VREF +-0.5 V at ff_hot |
| `make iref-late` | IREF 1 us after EN at every corner |
| `make ripple-counters` | the ripple run with the counters as kit-cell transistors on VDDD, at ss_cold (about an hour) |
| `make window-static` | the window's static trips and hysteresis on a slow ramp |
| `make model-params` | the model bench alone at the three corners, which fits the model and writes its parameters |
| `make inl` | the model through the logic over 466 steps of 1 mV at each corner, with its INL and DNL (RUN= names the run folder whose parameters it takes) |
| `make ripple-long` | 4096 codes of the model through the logic at +120 mV with 100 mV peak-to-peak at 1 MHz on VDDA, and without, with their spectra |
| `make noise` | the input-referred noise of the pair and loads from `.noise`, an estimate |
| `make flow` | the conversion logic through the stock OpenROAD flow on sky130hd, with its slack and routing figures |
| `make datasheet` | `make inl` and `make ripple-long`, then the plots of `doc/datasheet.md` from RUN |

`.ci/run` installs what CI needs and calls `make test`. The runs of the
review are recorded in `doc/notes/review-runs.md` and the crossed corners in
`doc/notes/crossed-corners.md`.
