Design review of lunro
======================

The plan was reviewed before any circuit was drawn, and a second set of cases
came later. Each finding below keeps its failing case, how much it matters, what
we did about it, and the test or run that covers it. "Not run yet" means exactly
that: the covering run is written down but has not been made.

First review (DR1 to DR13)
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR1
     - EN 10 ns after a CLK rise waits a whole period for the synchroniser, and
       10 pF of matched gates settle slowly, so the first good code came after
       2 us.
     - high
     - Capture on the CLK rise, compute on the fall (250 ns latency). The bias
       block has a fast-start boost for the first 0.2 us after EN.
     - Bench ``wake`` at every corner, EN 10 ns after and 10 ns before a CLK
       rise, from settled power-down at -120 mV.
   * - DR2
     - Codes read right after an input step still belong to the old input.
     - medium
     - Steps land 100 ns before a CLK rise, the sample that spans the step is
       dropped, and each code is read at its own output time.
     - Icarus case ``step_response``; ``convert9`` and ``convert5`` read codes
       this way (``scripts/lunro_measure.py convert``).
   * - DR3
     - A four-code mean carries up to 0.375 LSB of phase and carry, so a few
       percent of gain error misses the end points.
     - high
     - Rail-to-rail starved stages, and the degeneration set from a simulated
       slope (the ring runs as about I^0.63, not I). The extracted trim of R
       waits for the layout. At ss_cold the ripple bench's reference reads
       6.56 LSB at +120 mV against 8, so the gain there is about 18 % low.
     - ``convert9`` at tt and ``convert5`` at every corner. The model bench
       that prints KADC per corner is not built yet.
   * - DR4
     - A kind-analog configuration for the drawn core had no locked limits.
     - medium
     - The core's own limits come with the layout.
     - Not run yet: the core is not drawn.
   * - DR5
     - d_cosim draws no supply current, so "counters switching" was missing.
     - medium
     - The counters also exist as kit-cell transistors, synthesised from the
       same RTL (``build/logic/lunro_counters.spice``).
     - The ripple bench in CI runs the counters in d_cosim only. The kit-cell
       netlist costs about 660 CPU seconds a simulated microsecond, so the
       ripple run with it is not part of CI and has not been made yet.
   * - DR6
     - A 0.25 ns edge shift flips the carry and moves one code by 2 LSB, which
       swamps the real ripple effect.
     - medium
     - The ripple figure is the shift of the unquantised code, from
       interpolated ring edges.
     - ``tests/test_measure.py`` (0.4 LSB alternating shift, swapped clocks,
       broken inputs); bench ``ripple``.
   * - DR7
     - With ring A on the VFB branch the code had the wrong sign.
     - high
     - Ring A copies the VREF-side branch, and D = dA - dB.
     - Icarus case ``sign``; ``convert5`` at +-15 and +-30 mV.
   * - DR8
     - With IREF open both rings stall and CODE = 0 is flagged valid.
     - high
     - VALID needs dA + dB >= 32 in two consecutive samples. The window outputs
       are low when starved.
     - Icarus cases ``stalled_rings`` and ``valid_threshold``. The transistor
       run with IREF 1 us late is not run yet.
   * - DR9
     - Overrange wraps an 8-bit D to the wrong rail.
     - high
     - 9-bit signed deltas and D, saturation before halving.
     - Icarus case ``saturation``. The ff_hot run at VREF +-0.5 V is not run
       yet.
   * - DR10
     - The benches did not fit the CI time.
     - high
     - Cost per simulated microsecond measured first and recorded, one
       transient per conversion bench, window ramps only through the trip
       bands.
     - ``doc/notes/cost.md``.
   * - DR11
     - The pair device at ff_hot and -0.09 V needs 0.14 V across it, which a
       0.55 V load leaves only barely.
     - medium
     - Weak-inversion nfet_01v8_lvt loads, below 0.44 V at ff_hot.
     - ``make headroom``, recorded in ``doc/notes/headroom.md``.
   * - DR12
     - The offset budget missed its own target.
     - medium
     - The budget is sigma <= 3.0 mV from the pair's slack.
     - Bench ``offset`` (30 samples): missed at -114 mV (mean -7.8 mV, sigma
       35 mV), from the rings' small bias devices
       (``doc/notes/offset-ring-bias.md``). The 300-sample run is not run yet.
   * - DR13
     - A perfect model can still differ from the transistors by 0.75 LSB.
     - medium
     - The model reports its exact mean from its continuous phase.
     - Not run yet: the model is not written.

Second review (cases 1 to 4)
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - 1 MHz ripple is locked to the 2 MHz sampling, so one ripple phase gives
       a zero mean disturbance in every sample and hides a real effect.
     - high
     - The ripple runs at two phases 90 degrees apart, zero crossings on the
       CLK edges and then peaks there, and the figure is the worst
       root-sum-square of the two shifts sample by sample.
     - Bench ``ripple``; ``tests/test_measure.py``. Worst figure 0.093 LSB
       (ss_cold, schematic).
   * - 2
     - Gain at a fast, low-resistance die at 1.62 V (or the reverse) is far from
       the sign-off corners, which pair supply and resistance favourably.
     - high
     - Still open and listed in ``signoff/pending``. The cross runs are a
       make target (``make gain-cross``) that has not been run yet. With the
       gain already about 18 % low at ss_cold, the slow die at 1.98 V is the
       case to watch.
     - ``make gain-cross``, not run yet.
   * - 3
     - A code from a half-settled sample can be flagged valid while wake_up
       still passes on the next one.
     - high
     - The wake bench counts codes with VALID high that lie more than 1 LSB
       from final, and the project's own row ``wake_valid_codes`` holds that
       count at 0.
     - Bench ``wake`` with row ``wake_valid_codes``.
   * - 4
     - A short EN low pulse between CLK edges stops the rings while VALID stays
       high.
     - high
     - EN low clears the synchroniser and VALID at once, with release on a
       CLK edge, so any pulse restarts the wake-up sequence.
     - Icarus cases ``en_pulse_100ns`` and ``en_glitch_1ns``. The
       model-based logic bench is not built yet.
