# Model bench schedule

The model bench simulates the core circuit over one staircase of inputs and
takes every figure from interpolated ring edges. It used to run 27 us: four
whole samples at each of the nine inputs (18 us) and 0.6 us of settling before
each fit level. It now runs 10.3 us, with one 0.1 us window at each of the nine
inputs, scaled to a 500 ns sample, and 0.2 us at each fit level. A window much
shorter than a sample is enough because the phase between two interpolated
edges is exact to a small fraction of a period. Away from 0 mV, the last three
of the old bench's four samples at tt agreed within 0.005 LSB.

What sets the length is settling. After a step of 60 mV the code of a 100 ns
window is 0.6 LSB short at 0.2 us and 0.02 LSB short at 0.5 us, falling by
about 2.7 to 3 every 100 ns at tt and ss_cold (the rings' VG, a time constant near
0.1 us, behind a short delay). Whatever is left reads as a lag towards the
level before. The staircase therefore starts at -240 mV from the wake-up, so
that no level follows a step of 90 mV, waits 0.45 to 0.55 us after each step,
and reaches each fit level at -x from below and its partner at +x from above,
so that their lags cancel in the offset. The nine levels are all reached from
below, so each of their codes reads up to 0.03 LSB towards the level before.

## Runs

`signoff sim signoff/lunro.toml model --corner CORNER`, 2026-12-21, beside
other simulations (load average 3 to 8 on the 8 cores). The old bench is the
tree of commit 5255379, whose figures equal those of the CI run of 484c1f6.
The new bench ran twice at each corner, with the same figures and the CPU
shown, so the CPU of one run moves by up to 18 % with what else the machine
does. The new bench takes 29 to 41 % of the old one's CPU.

| bench | corner | agreement (LSB) | KADC (kHz/mV) | f0 (MHz) | offset (mV) | supply (%/V) | INL (LSB) | CPU |
|---|---|---|---|---|---|---|---|---|
| 27 us | tt | 0.058 | 273.83 | 97.989 | +0.703 | 9.07 | 0.006 | 822 s |
| 27 us | ss_cold | 0.191 | 266.40 | 95.919 | +0.679 | 28.58 | 0.165 | 793 s |
| 27 us | ff_hot | 0.090 | 275.63 | 105.43 | +0.807 | 3.19 | 0.009 | 981 s |
| 10.3 us | tt | 0.046 | 274.54 | 98.001 | +0.715 | 8.55 | 0.022 | 330, 277 s |
| 10.3 us | ss_cold | 0.186 | 267.07 | 95.928 | +0.620 | 28.55 | 0.180 | 323, 319 s |
| 10.3 us | ff_hot | 0.096 | 276.61 | 105.35 | +0.803 | 3.62 | 0.034 | 281, 332 s |

The largest difference at every corner is still the one at -240 mV, where the
model's cubic extrapolates beyond its last fit level. Against the settled
codes of the old run's last microsecond at each level (tt), the nine codes read
0.005 to 0.029 LSB towards the level before, and 0.041 LSB at 0 mV, where the
rings beat once in about 5 us and the code wanders by a few hundredths within
a beat. KADC reads 0.25 to 0.37 % higher, since the fit
levels' lags now add to their distance from the offset. The same settled
codes, fitted with the model's equation, give an offset of +0.64 to +0.67 mV
at tt.

The supply sensitivity moved between 8.4 and 9.4 %/V at tt over the schedules
below, with the supply step's timing unchanged. The rings' mean frequency is
still falling 0.3 to 0.65 us after the step (96.80 to 96.66 MHz at tt in
100 ns windows), so
the figure depends on the window within a few percent. It feeds only the
model's supply term.

## Attempts

| schedule | length | tt: agreement, KADC, offset, supply | what went wrong |
|---|---|---|---|
| the old staircase with 0.25 us windows and 0.5 us settling, from the 27 us run's waveforms | 11.5 us | 0.087 LSB, 273.6, +0.73 mV, 9.7 %/V | -240 mV follows a 90 mV step, and 210 mV is reached from above while 225 mV is reached from below; at ss_cold the variants tried read 0.22 to 0.37 LSB |
| every level from below, -45 mV settled 0.4 us | 10.65 us | 0.041 LSB, 274.17, +0.81 mV, 8.4 %/V | the offset read 0.10 mV high, from the lag of the fit levels |
| every level from below, 0.55 us at -45 mV | 10.8 us | 0.045 LSB, 273.93, +0.76 mV, 8.5 %/V | the offset read +0.84 and +0.97 mV at ss_cold and ff_hot, 0.16 mV high |
| fit levels from both sides, 0.12 us level windows | 10.43 us | 0.045 LSB, 274.43, +0.68 mV, 9.4 %/V | none at tt; at ss_cold the codes after the 60 mV steps read up to 0.08 LSB short, so those steps now wait 0.55 us |

The first row was computed from the old bench's waveforms by moving its
windows, since the response to a step does not depend on what follows it. The
10.8 us schedule also showed that the whole-beat frequencies must be
interpolated between the edges of their own window: with the supply step no
longer last, an ideal ring that changed frequency at the window's end read
9 kHz off in the unit test.
