# Window copies of the degenerated loads

## Cause

The pair's diode loads became degenerated: each is an nfet_01v8_lvt 240/2 (24
fingers of 10 um) over a res_high_po 2.85/70 (about 8 kOhm), and VNA and VNB are
their drains, about 0.50 V at tt. The window still sized its copies as ratios of
the old plain 80/4 loads. A plain lvt device at L = 4 with its gate on the new
VN does not carry the intended part of the branch current, and both flags
tripped close to zero. In a scratch transient of bias, pair and the old window
(tt, 2 mV/us, schematic), WIN_HI was already high at +30 mV after wake and
cleared only near -20 mV, and WIN_LO was high over the whole -30 to -60 mV ramp.

## Design change

Every copy is now a degenerated ratio copy of the load unit, with the load's L =
2 and 10 um fingers and a source resistance scaled by the inverse ratio.

| copy | ratio to a load | nfet_01v8_lvt | source resistor |
|---|---|---|---|
| xmca, xmcb | 1/4 | 60/2, nf = 6 | four load resistors in series |
| xmsh, xmsl | 1/12 | 20/2, nf = 2 | one 0.69/205.67 (twelve load resistances) |
| xmsa, xmsb | 1/24 | 10/2 | one 0.35/194.8 |
| xmhhc, xmhlc | switched onto the sink's source | 3/2 | shares xrsh, xrsl |

The branch copies set the compared ratio directly, so they use the load's own
resistor. By the ratio arithmetic a 1 % error in a sink moves a trip by about
0.4 mV, so the sinks take a narrow resistor at 6 % of the area of twelve load
units. Its larger share of width bias put it within 1 % of the load unit's ratio
at ss_cold and ff_hot in a DC check. The starve detector needs only a loose
threshold. A hysteresis copy of its own would need about 2 MOhm, so a narrow
device shares the degenerated source of its sink and adds about 3 % to it when
its flag is set.

The pfet loads changed too. A DC sensitivity run (tt, schematic, a 1 mV offset
in each gate in turn) showed that the trip moves 2 to 3 mV for each mV of
threshold in the diode and cross-coupled pfets, which gave about 8 mV sigma from
the window's own devices with 12/1 pfets. They are now long 1 um fingers near
moderate inversion (diode 7/4, cross-coupled 5/4, decision 9/4), which brings
that estimate to about 3.7 mV. The cross-coupled share is 5/7 and the decision
pfet 9/7 of the diode, so a flag sets at IB/IA = 0.841, +46 mV static at tt.

The window draws 7.0 uA (12.6 uW) at tt, 6.6 uA at ss_cold and 7.7 uA at ff_hot.
Each VN carries 186 um2 of copy gate (xmca 120, xmsh 40, xmsa 20, xmhhc 6), 39 %
of a load, against 138 um2 before. Degenerated gates are bootstrapped by their
sources. In an AC run of VNA at tt (scratch, pair load and ring copy only), the
old window added 0.73 pF to the node and the new one 0.52 pF, and the node's
pole falls from 6.1 to 4.8 MHz with the window on it. Each side also holds about
1,000 um2 of resistor.

## Static hysteresis and lag

The old comment gave about 3 mV of hysteresis while the 20 mV/us trips lay 11.5
mV apart (design review, FC3). In the new window most of the spread is lag. The
decision nodes yh and yl have about 14 MOhm and 26 fF near the trip (AC run,
tt), so on a ramp they answer about a third of a microsecond late. A 2 mV/us
ramp still reads 3.9 mV between the trips at tt, 0.5 mV/us 2.2 mV and 0.25 mV/us
1.7 mV, against 1.6 mV at 0.1 mV/us (scratch runs of bias, pair and window). The
static run therefore ramps at 0.25 mV/us through 42 to 50 mV and back on each
side (`make window-static`, bench window_static, no row). The long pfets add
about 2 mV of lag each way against L = 1, which had twice the sigma.

## Figures

Schematic runs on the working tree of commit cd6b7fa with this window and reltol
= 1e-4, on a machine shared with other simulations. Trips are in mV.

Trips on the 20 mV/us bench, `signoff sim signoff/lunro.toml window --corner
tt,ss_cold,ff_hot --samples 0`:

| corner | WIN_HI rising | WIN_HI falling | WIN_LO rising | WIN_LO falling | CPU |
|---|---|---|---|---|---|
| tt | 54.32 | 36.12 | -54.33 | -36.09 | 260 s |
| ss_cold | 53.48 | 34.53 | -53.43 | -34.49 | 239 s |
| ff_hot | 55.40 | 36.94 | -55.40 | -37.01 | 267 s |

Static trips, `make window-static WINDOW_CORNERS=tt` and then
`WINDOW_CORNERS=ss_cold,ff_hot`:

| corner | WIN_HI set, cleared | hysteresis | WIN_LO set, cleared | hysteresis | window supply |
|---|---|---|---|---|---|
| tt | 46.14, 44.50 | 1.65 | -46.18, -44.52 | 1.66 | 7.00 uA |
| ss_cold | 44.67, 43.31 | 1.36 | -44.72, -43.31 | 1.41 | 6.61 uA |
| ff_hot | 47.18, 45.19 | 1.99 | -47.20, -45.25 | 1.95 | 7.73 uA |

Mismatch of the whole macro, `signoff sim signoff/lunro.toml window --corner tt
--samples 30`, a recorded run that no row reads. It took 27 min 48 s of wall
time with up to eight runs at once, and 12,333 s of analysis time over the 30
samples (330 to 558 s each on the shared machine):

| trip | mean | sigma | lowest | highest |
|---|---|---|---|---|
| WIN_HI rising | 53.65 | 3.80 | 45.54 | 61.70 |
| WIN_HI falling | 35.55 | 3.97 | 27.27 | 44.15 |
| WIN_LO rising | -55.23 | 2.98 | -62.72 | -49.95 |
| WIN_LO falling | -37.10 | 3.00 | -44.77 | -31.84 |

Every sample met both rows. The two trips of a flag move together (the spread of
WIN_HI was 18.1 mV with 0.2 mV sigma), so the sigma is that of the centre. Three
sigma from the mean reaches 65.0 and 23.6 mV for WIN_HI, just outside the rows,
and the 0.1 ns step below pulls the means about 1.3 mV inwards.

## Bench

The bench now starts its first ramp at 1 us (EN at 50 ns). The window's nodes
settle within about 0.9 us at ss_cold in a scratch run. The bench holds 0.4 us
after the jump to -25 mV in place of 1 us. The ramps are unchanged, 20 mV/us
through 25 to 65 mV each way, and a run is 9.5 us in place of 10.8 us.

The trips depend on the maximum step. At tt the rising and falling WIN_HI trips
read 53.51 and 36.92 mV at 0.2 ns, 54.32 and 36.12 mV at 0.1 ns, and 55.85 and
34.93 mV at 0.05 ns, for 296, 274 and 605 s of CPU (the bench's run.sp on the
shared machine). A bench without the rings reads 55.52 and 35.34 mV at 1 ns and
55.80 and 35.57 mV at 0.2 ns, so the 0.05 ns figures appear settled, and at 0.1
ns the ring edges pull each trip 1.2 to 1.5 mV towards 45 mV. A tighter abstol
(1e-14) or gear integration at 0.1 ns did not change this. The bench keeps the
0.1 ns step of the other benches. Moved by the difference seen at tt, the worst
trips would still lie about 8 mV inside the rows at 0.05 ns, which costs 2.3
times the CPU. Each flag rose and fell once in the 0.05 ns waveform, with no
glitch at wake.

In scratch transients of bias, pair and window at all three corners, EN rising
at dV = -40, 0 and +40 mV raised no flag, at -60 and +60 mV only the right flag
rose, and EN falling at +60 mV cleared WIN_HI without a pulse on WIN_LO.
