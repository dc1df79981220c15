# lunro datasheet

lunro is the error front end of a digitally controlled buck converter, a hard
macro on SKY130. Every 500 ns it turns VFB - VREF into a 5-bit signed code of
15 mV a step, from -240 to +225 mV. A source-degenerated pfet_01v8 pair splits
its tail current between two current-starved five-stage ring oscillators, and
free-running counters take the difference of the two ring counts over each
sample, two counts to a code. Supply disturbance moves both rings alike and
cancels in the difference, and the ring phase left at the end of a sample
carries into the next, so the quantisation error is first-order shaped. Two
window comparators flag VFB beyond VREF +-45 mV, and the bias block powers the
macro down while EN is low and wakes it within 2 us.

The figures below are simulations. Each names its run and what it was run on:
the extracted layout of the core (pair, tail, loads, the rings' sinks and rail
capacitors, both rings and the wake-up circuit) with the bias, restorers and
window from their schematics, the schematic alone, or the real-number model.
Nothing here has been measured on silicon.

## Ports

| port | kind | value | function |
|---|---|---|---|
| VFB | analog in | VREF - 0.24 V to VREF + 0.225 V | divided converter output, 20 kOhm source in the benches |
| VREF | analog in | 0.15 V | reference, sets the input common mode |
| IREF | current in | 10 uA into the macro | bias reference |
| EN | digital in | 1 converts, 0 powers down | asynchronous to CLK |
| CLK | digital in | 2 MHz | each rising edge closes a sample |
| RST_N | digital in | active low | logic reset |
| CODE[4:0] | digital out | two's complement, -16 to +15 | changes on the CLK falling edge after its sample closes |
| VALID | digital out | | CODE comes from a full sample after wake-up, with both rings counting |
| WIN_HI, WIN_LO | digital out | | VFB above VREF + 45 mV, below VREF - 45 mV |
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog blocks |
| VDDD, VSSD | supply | 1.62 to 1.98 V | restorer outputs and logic |

## Operating conditions

| parameter | min | typical | max |
|---|---|---|---|
| VDDA, VDDD | 1.62 V | 1.8 V | 1.98 V |
| temperature | -40 C | 27 C | 125 C |
| CLK | | 2 MHz | |
| IREF | | 10 uA | |
| VREF | | 0.15 V | |
| VFB - VREF, coded | -240 mV | | +225 mV |

The three corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, passives
high) and ff_hot (ff, 1.98 V, 125 C, passives low).

## Operation

A positive dV = VFB - VREF speeds ring A and slows ring B. The logic captures
both Gray-coded ring counts on each CLK rise and, on the following fall, takes
each ring's count since the last sample, halves the difference with the
dropped bit carried into the next sample, and saturates to -16..+15. The code
of a sample is therefore out 250 ns after the sample closes. The mean of the
codes over many samples follows dV with no quantisation limit, because the
carry and the ring phase keep every count.

VALID rises on the first code from a sample that started at least one CLK
period after EN was seen, and only when both rings counted at least 32 counts
between them, and 8 each, in that sample and the one before. EN low clears
VALID at once. A ring that stops late in a sample leaves that sample's code
wrong with VALID high, and VALID falls from the next code.

The wake-up and its 2 us run from EN rising with both supplies up. With EN
already high while the supplies ramp, run rises before the precharge, and at
ss_cold the code takes longer than 2 us to settle, so wait for VALID.

## Characteristics

The tables and plots of this datasheet are from the CI run of commit 484c1f6.
Since then the level shifter, the tail holds, the window's hysteresis, the
rings' VG preset and the range-end wake-up and ripple benches have changed the
circuit, and the figures of the present tree are in the README's results table
(CI run of 90d2da8). This datasheet is re-made from one run when the whole
macro is drawn.

From the CI run of commit 484c1f6 (`.ci/run` in a fresh clone, `signoff run`
on signoff/lunro.toml and signoff/lunro_core.toml, 2026-12-21), extracted core
with the other blocks from their schematics. The row names are those of the
specification's limits. A `signoff run signoff/lunro.toml --release` in the
same clone afterwards emptied that run's folder and re-ran every check; its
spec/values.csv, from which the plots and the model records below were made
(`make datasheet RUN=...`), matches the CI run of a6079c5, whose circuits and
benches are the same, line for line.

| figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| code error at nine inputs, mean of four codes (code_typical) | 1 LSB | 0.50 | | |
| code error at five inputs within +-30 mV (code_corners) | 1 LSB | 0.25 | 0.25 | 0.25 |
| input offset, mean +- 3 sigma of 30 samples (schematic mismatch) | +-15 mV | -4.0 to +6.1 | | |
| code shift under 100 mV pp 1 MHz supply ripple (supply_ripple) | 1 LSB | 0.029 | 0.382, read at +120 mV on an earlier core; the present tree fails this row: 1.139 at -240 mV in the CI run of 90d2da8, a listed miss | 0.030 |
| upper flag, rising and falling trip (window_high) | 25 to 65 mV | 59.1, 39.4 | 58.6, 38.6 | 61.1, 40.4 |
| lower flag, rising and falling trip (window_low) | -65 to -25 mV | -59.5, -39.7 | -58.9, -39.0 | -61.4, -40.6 |
| EN to every later code within 1 LSB of final (wake_up) | 2 us | 1.73 | 1.84 | 1.78 |
| codes with VALID high more than 1 LSB off (wake_valid_codes) | 0 | 0 | 0 | 0 |
| tail current after a supply ramp over settled (startup) | 0.9 to 1.1 | 1.001 | 0.999 | 1.000 |
| active power of the analog blocks (active_power) | 300 uW | 183.4 | | |
| power-down current (powerdown_current) | 1 uA | 0.002 | | 1.29 (stretch row, 5 uA) |
| worst kick of the ring edges on VNA, VNB and VG (ring_kick) | 5 mV | 2.13 | 2.28 | 1.83 |
| model against transistors at the nine inputs (model_agreement) | 1 LSB | 0.058 | 0.191 | 0.090 |
| model INL over the range (model_inl, stretch) | 0.5 LSB | 0.006 | 0.165 | 0.009 |

The logic figures come from the same run. The self-checking bench around the
model (bench logic, Icarus, 78 checks at ring rates of 64, 96 and 128 MHz)
found no failure and no unknown output after reset. The stock OpenROAD flow on
sky130hd (bench flow) routed the logic with no violation and left 0.218 ns of
setup and 0.208 ns of hold slack at the slow (ss, -40 C, 1.60 V) and fast (ff,
-40 C, 1.95 V) Liberty corners with a 5 % derate, the ring clocks at 3.3 ns.
The core's own configuration read the core5 figure (mean code error at five
inputs within +-30 mV from the core's ring edges) at 0.106, 0.092 and 0.126 LSB
at tt, ss_cold and ff_hot in the same run.

## Transfer and model

The model bench fits the real-number model (rtl/lunro_model.sv) to the core at
each corner from levels between the nine inputs, then compares the model's
exact mean code with the transistors' mean code from interpolated ring edges
over four samples at each of the nine inputs. Parameters from the same CI run,
extracted core, except f0 and the supply sensitivity at ss_cold: that run took
the supply term in proportion rather than as the model's linear one and read f0
0.3 % high there, and these two are refitted from the ring edges of the final
CI run with the linear term, which the bench now uses.

| parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| KADC, slope of f_a - f_b | 273.8 kHz/mV | 266.4 kHz/mV | 275.6 kHz/mV |
| f0, each ring at dV = 0 and 1.8 V | 98.0 MHz | 95.9 MHz | 105.4 MHz |
| offset | +0.70 mV | +0.68 mV | +0.81 mV |
| supply sensitivity of f0 | 9.1 %/V | 28.6 %/V | 3.2 %/V |
| third-order term of f_a - f_b | -4.2e-6 kHz/mV^3 | -1.15e-4 kHz/mV^3 | -6.1e-6 kHz/mV^3 |

The ideal slope is 266.7 kHz/mV (two counts a code over 500 ns), so the gain
is 2.7 % high at tt, 3.3 % high at ff_hot and on target at ss_cold. These
three corners pair the resistor corner with a temperature that offsets it. The
gain follows the res_high_po corner and temperature, so elsewhere in the supply
and temperature range, with each process's own passives, it is off by as much
as at the crossed corners, and codes beyond +-30 mV can lie more than one code
from round(dV / 15 mV). The supply sensitivity is highest at ss_cold, the
lowest supply and temperature. There the transfer also bows by 0.165 LSB
against its end points, and the model misses the transistors by 0.19 LSB at
-240 mV, the input farthest from a fit level.

![Transfer curve](plots/transfer.png)

The plot shows the model's exact mean code over the range and the transistors'
nine points at each corner, with their difference below.

## Linearity

`make inl` runs the fitted model through the conversion logic in Icarus, 16
codes at each of 466 inputs 1 mV apart, and takes the code transitions from
where the mean code crosses each half code. The model bench's own INL row takes
the model's exact mean over the same inputs against the line through its end
points. Both are model figures, from the parameters of the CI run above.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INL of the exact mean (model_inl) | 0.006 LSB | 0.165 LSB | 0.009 LSB |
| INL from code transitions | -0.025 to +0.059 LSB | -0.200 to +0.141 LSB | -0.052 to +0.039 LSB |
| DNL from code transitions | -0.077 to +0.059 LSB | -0.056 to +0.106 LSB | -0.070 to +0.068 LSB |
| mean code width | 14.63 mV | 15.37 mV | 14.52 mV |

`make inl RUN=...` on 2026-12-21, with the parameters of the model bench in the
run above. The transition figures scatter by a few hundredths of an LSB
because 16 codes resolve the mean code to about 1/32 of a code; the bow at
ss_cold is the model's third-order term.

![INL and DNL](plots/inl.png)

## Supply ripple

The present tree fails the supply_ripple row at ss_cold: 1.139 LSB at -240 mV
in the CI run of 90d2da8, a listed miss. The ripple bench (transistors,
counters in d_cosim) reads the worst shift of the unquantised code under
100 mV peak-to-peak at 1 MHz on the supply rail, 0.029, 0.382 and 0.030 LSB at
tt, ss_cold and ff_hot in the CI run of 484c1f6, at +120 mV on an earlier core.
The model's record is longer: `make ripple-long` runs 4096 codes at +120 mV
with and without the same ripple on VDDA.

With the tt parameters of the run above (`make ripple-long` on 2026-12-21),
the mean code was 8.1653 with and without the ripple, and the spectra differ
only in their finest lines. The model puts the supply on both rings' centre
frequency alike, so it shows what perfectly matched rings would give; the
transistor bench, with the drawn core and the schematic restorers, is the one
that shows how far the two rings differ in their response to the supply. The
code's rms of 0.37 LSB is its quantisation noise, first-order shaped, with
tones near 330 and 660 kHz at this input.

![Code spectrum under ripple](plots/ripple_spectrum.png)

## Noise

ngspice has no periodic noise analysis, so the noise is an estimate. `.noise`
on the pair and its loads with the schematic bias (`make noise`, schematic)
gives the input-referred noise of VNA - VNB integrated over the 1 MHz noise
bandwidth of a 500 ns sample.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| input-referred density at 10 kHz | 70 nV/rtHz | 65 nV/rtHz | 77 nV/rtHz |
| input-referred density at 1 MHz | 66 nV/rtHz | 60 nV/rtHz | 72 nV/rtHz |
| integrated from 100 Hz to 1 MHz | 66 uV rms | 60 uV rms | 73 uV rms |
| the same in LSB | 0.0044 | 0.0040 | 0.0048 |

These come from `make noise` on 2026-12-21 (schematic pair, loads and bias).

The pair and loads add far less than the quantisation of a single code. The
rings' own jitter is not in this estimate.

## Wake-up and window

![Wake-up](plots/wake.png)

The wake bench at tt (CI run above) powers the macro down at dV = -120 mV and
enables it twice, 10 ns after and 10 ns before a CLK edge. Grey spans are EN
low; green dots are codes with VALID high.

![Window trips](plots/window.png)

The window bench ramps dV through each trip band in both directions at every
corner (CI run above). The upper flag's rising trip is the larger of each pair
of upper points, and the lower flag mirrors it.

## Layout

![Core layout](lunro_core_layout.png)

The core is drawn by `layout/lunro_core.tcl` from the kit's device generators,
68,207 um2, DRC clean with an LVS match (signoff/lunro_core.toml). The bias,
restorers, window, decap and logic are not drawn yet.

## Limits of this data

- The bias, restorers and window are simulated from their schematics with
  estimated wire loads.
- At the crossed corners (ss at 1.98 V with passives low, ff at 1.62 V with
  passives high) the gain reads +26 % and the window's rising trips 71 mV,
  outside the plan (doc/notes/crossed-corners.md). The gain is as far off at
  fast transistors cold with passives low, and at slow transistors hot with
  passives high, as at the crossed corners.
- The present tree fails the supply_ripple row at ss_cold: 1.139 LSB at
  -240 mV in the CI run of 90d2da8, a listed miss.
- The restorer holds its margin at the drawn sizes, but a latch 1.7 times
  stronger stops a slow ring's restored clock at ss_cold
  (doc/notes/model-fault.md), and no mismatch run has been made at ss_cold.
- The open items are listed in signoff/pending, which CI prints.
