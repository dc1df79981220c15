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

## Ports

| port | kind | value | function |
|---|---|---|---|
| VFB | analog in | VREF - 0.24 V to VREF + 0.225 V | divided converter output |
| VREF | analog in | 0.15 V | reference, sets the input common mode |
| IREF | current in | 10 uA into the macro | bias reference |
| EN | digital in | 1 converts, 0 powers down | asynchronous to CLK |
| CLK | digital in | 2 MHz | each rising edge closes a sample |
| RST_N | digital in | active low | logic reset |
| CODE[4:0] | digital out | two's complement, -16 to +15 | changes on the CLK falling edge after its sample closes |
| VALID | digital out | | CODE comes from a full sample after wake-up with both rings running |
| WIN_HI, WIN_LO | digital out | | VFB above VREF + 45 mV, below VREF - 45 mV |
| VDDA, VSSA | supply | 1.62 to 1.98 V | analog blocks |
| VDDD, VSSD | supply | 1.62 to 1.98 V | restorer outputs and logic |

## Results

Every figure here comes from the schematic: no block is drawn yet, so none comes
from an extracted layout, and the model is not written yet. Run A is `.ci/run`
in a clean clone of commit 7851898 (`signoff run signoff/lunro.toml`, 2026-12-19).
Run B is `signoff sim signoff/lunro.toml window --corner tt,ss_cold,ff_hot` on
the window of commit e3b9b44. Run C is `signoff sim signoff/lunro.toml wake
--corner tt,ss_cold,ff_hot` and run D `signoff sim signoff/lunro.toml convert5
--corner ff_hot`, both on commit e3b9b44.

| row | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| code_typical, nine inputs, worst mean error | 1 LSB | 0.25 | | | A |
| code_corners, five inputs, worst mean error | 1 LSB | 0.25 | 0.50 | 0.50 | A, D |
| offset, mean and 3 sigma of 30 samples | +-15 mV | -7.8 +- 106 (worst -114) | | | A |
| supply_ripple, worst shift of the unquantised code | 1 LSB | 0.064 | 0.093 | 0.071 | A |
| window_high, rising and falling trip | 25 to 65 mV | 52.5, 41.0 | 50.5, 39.6 | 54.8, 42.4 | B |
| window_low, rising and falling trip | -65 to -25 mV | -52.2, -40.8 | -51.1, -39.1 | -54.8, -42.2 | B |
| wake_up, worse of the two EN phases | 2 us | 0.76 | 1.24 | 1.26 | C |
| wake_valid_codes, codes flagged valid but off | 0 | 0 | 0 | 0 | C |
| startup, tail current ratio | 0.9 to 1.1 | 0.9998 | 0.9987 | 0.9995 | A |
| active_power | 300 uW | 162.7 | | | A |
| powerdown_current | 1 uA | 0.0015 | | 0.88 (stretch row, 5 uA) | A |

The nine-input run (A, tt) read these codes, four a level:

| dV (mV) | codes | mean | ideal |
|---|---|---|---|
| -240 | -16 -16 -16 -16 | -16.00 | -16 |
| -180 | -12 -12 -11 -12 | -11.75 | -12 |
| -120 | -8 -8 -8 -8 | -8.00 | -8 |
| -60 | -4 -4 -4 -3 | -3.75 | -4 |
| 0 | 0 0 0 0 | 0.00 | 0 |
| +60 | 4 4 4 4 | 4.00 | 4 |
| +120 | 8 8 8 7 | 7.75 | 8 |
| +180 | 12 12 12 12 | 12.00 | 12 |
| +225 | 14 15 15 15 | 14.75 | 15 |

The offset row is missed by a wide margin. The rings' frequency follows a few
small strong-inversion devices, and their mismatch is about ten times the
budget (`doc/notes/offset-ring-bias.md`). Rows that are not met or not built
yet are listed in `signoff/pending`, which CI prints.

CI time: run A took about 75 minutes of wall time on 8 cores, with the wake
bench stopped early and other simulations sharing the machine. Simulation cost
is recorded in `doc/notes/cost.md`.

## Layout of the project

| folder | content |
|---|---|
| spice/ | one hand-written subcircuit a block: lunro_bias, lunro_pair, lunro_ring, lunro_restorer, lunro_window, and the parents lunro_core and lunro_afe |
| rtl/ | the conversion logic in SystemVerilog, its d_cosim wrapper, and the counters that are also synthesised to kit cells |
| benches/ | plain ngspice testbenches, one a row of the specification, and the fixture they share |
| scripts/ | measurement scripts that benches run after ngspice |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the measurement scripts and the Icarus test of the logic |
| doc/ | the design review table and notes on design failures |

## Tools

The sign-off tool `signoff` is needed; the project does not ship it. Its last
line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed is on the pending list in `signoff/pending`, which
CI prints.

Besides it: ngspice 45 with d_cosim, Verilator, Icarus Verilog, Yosys with
read_slang, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy and pytest.

## Commands

| command | what it does |
|---|---|
| `make sim` | builds the logic and runs the nine-input conversion at tt, then prints each input with its four codes and their mean |
| `make test` | builds everything, runs the unit tests and `signoff run` on every configuration in `signoff/` |
| `make headroom` | DC sweep over the nine inputs at ss_cold and ff_hot, printing the pair and tail voltages |
| `make gain-cross` | `convert5` at ff_hot with a 1.62 V supply and at ss_cold with 1.98 V |

`.ci/run` installs what CI needs and calls `make test`.
