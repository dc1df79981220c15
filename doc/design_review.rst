Design review of lunro
======================

The plan was reviewed before any circuit was drawn, a second set of cases came
later, and the revised plan and the first cut's simulations were reviewed
again. Each finding below keeps its failing case, how much it matters, what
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
     - Rings starved through their ground rail (ring-topology.md), whose gain
       moves by less than 4 % over the locked and crossed corners, and one
       trim of R's drawn length on the extracted slope (l = 62 to 68 um,
       KADC at tt from +9.3 % to +2.2 %).
     - Offset bench slope (``kadc_khz_mv``) on the extracted core at every
       corner; ``convert9`` at tt and ``convert5`` at every corner; ``make
       crossed``; bench ``model``, which prints KADC at each corner (273.8,
       266.4 and 275.6 kHz/mV at tt, ss_cold and ff_hot, CI run of 484c1f6,
       extracted core).
   * - DR4
     - A kind-analog configuration for the drawn core had no locked limits.
     - medium
     - ``signoff/lunro_core.toml`` includes the locked
       ``lunro_core.limits.toml`` and holds bench ``core5``.
     - ``signoff run signoff/lunro_core.toml`` (DRC, LVS and core_code at
       every corner).
   * - DR5
     - d_cosim draws no supply current, so "counters switching" was missing.
     - medium
     - The counters also exist as kit-cell transistors, synthesised from the
       same RTL (``build/logic/lunro_counters.spice``).
     - The ripple bench in CI runs the counters in d_cosim only. ``make
       ripple-counters`` runs them as kit-cell transistors on VDDD at ss_cold:
       0.380 LSB against 0.390 LSB in d_cosim (doc/notes/review-runs.md).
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
       are low when starved. The model-based logic bench found that one
       stalled ring kept VALID high with a saturated code, so VALID now also
       needs 8 counts from each ring, which the slower ring keeps down to
       16 MHz. A ring that stops late in a sample still leaves that sample's
       code wrong with VALID high, and VALID falls from the next.
     - Icarus cases ``stalled_rings`` and ``valid_threshold``; bench ``logic``
       cases ``stalled_rings``, ``stalled_ring_a`` and ``stalled_ring_b`` at
       three ring rates; ``make iref-late`` at every corner: VALID and both
       flags stay below 0.5 mV until IREF arrives (doc/notes/review-runs.md).
   * - DR9
     - Overrange wraps an 8-bit D to the wrong rail.
     - high
     - 9-bit signed deltas and D, saturation before halving.
     - Icarus case ``saturation``; ``make overrange`` at ff_hot: codes 15 and
       -16 with VALID high, rings at 161 and 153 MHz
       (doc/notes/review-runs.md).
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
     - Wide nfet_01v8_lvt loads over res_high_po. VNB reaches 0.46 V at ff_hot
       and -240 mV, and the pair keeps 0.18 V across it there.
     - ``make headroom``, recorded in ``doc/notes/headroom.md``.
   * - DR12
     - The offset budget missed its own target.
     - medium
     - The budget is sigma <= 3.0 mV from the pair's slack.
     - Bench ``offset`` (30 samples, row offset) and ``make offset-300``
       (300 samples, sigma 1.77 mV, ``doc/notes/offset-300.md``). The first
       cut missed at -114 mV from the rings' small bias devices
       (``doc/notes/offset-ring-bias.md``).
   * - DR13
     - A perfect model can still differ from the transistors by 0.75 LSB.
     - medium
     - The model integrates each ring's phase exactly and reports its exact
       mean, and the transistors' mean comes from interpolated ring edges over
       four samples, so neither carries counting residue.
     - Bench ``model`` (row model_agreement) prints model minus transistors at
       each of the nine inputs and corners: worst 0.058, 0.191 and 0.090 LSB
       at tt, ss_cold and ff_hot (CI run of 484c1f6, extracted core).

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
     - Bench ``ripple``; ``tests/test_measure.py``. Worst figure 0.382 LSB
       (ss_cold, drawn core extracted, CI run of 484c1f6).
   * - 2
     - Gain at a fast, low-resistance die at 1.62 V (or the reverse) is far from
       the sign-off corners, which pair supply and resistance favourably.
     - high
     - The crossed corners (ss at -40 C and 1.98 V, ff at 125 C and 1.62 V,
       passives high and low) run each block's shortest bench and
       ``convert5`` once, outside CI.
     - ``make crossed``, recorded in ``doc/notes/crossed-corners.md``.
       Conversion, offset, kicks and startup hold at every crossing. The
       gain is 26.2 % high at ss_cold_hv_rlow and the window's rising trips
       reach 71.3 mV at ff_hot_lv_rhigh, both listed in signoff/pending.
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
     - Icarus cases ``en_pulse_100ns`` and ``en_glitch_1ns``; bench
       ``logic`` (the RTL driven by the model, row logic_bench) with EN low
       mid-sample, a 100 ns pulse and a 1 ns glitch at 64, 96 and 128 MHz.

Revision 2 (DR14 to DR18)
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR14
     - A weak-inversion copy of the load matches as sigma(VT) / (n UT), 0.68 %
       at 1,000 um2, and degeneration lifts VN above 0.44 V at ff_hot.
     - high
     - Load and copy degenerated by res_high_po (I R about 0.08 V, gm R
       about 2) on a wide lvt (240/2 a unit), the copy two units. Moderate
       inversion was rejected because gm/I <= 12 needs L >= 12.5 um and puts
       VN at 0.48 V at ff_hot.
     - Bench ``offset`` (row offset, 30 samples); ``make headroom``; ``make
       ring-study``; ``make offset-300``: sigma 1.77 mV, mean + 3 sigma
       6.0 mV (doc/notes/offset-300.md).
   * - DR15
     - A ring starved through its rail follows its devices' thresholds, so
       its gain may rise 30 to 50 % at ff_hot.
     - high
     - Block runs of both topologies at five corners. The rail-starved ring
       moved by -3.6 % at ss_cold and under 1 % elsewhere, because its nfets
       are body-biased by VG; the per-stage ring moved by -15 to +17 %.
     - ``make ring-study`` (doc/notes/ring-topology.md), ``make crossed``.
   * - DR16
     - VG must be pulled down by about 1 V through its capacitor at every
       wake-up.
     - high
     - VG is held at VSSA and the first stage is a NAND with run, so the
       ring starts at full supply and charges VG up itself. At first run was
       EN, and with VN late behind the bias the rings pumped VG too high at
       ss_cold (s = 0.85 us, wake_up 2.10 us). Now both loads are precharged
       and run waits for a detector on their common mode: s is 0.47, 0.57
       and 0.51 us (doc/notes/wake-pilot.md, doc/notes/wake-precharge.md).
     - Bench ``wake`` at every corner, with s from the ring edges.
   * - DR17
     - EN 10 ns either side of an edge tests one phase modulo the period.
     - medium
     - The wake bench takes s from the ring edges and reports the worse of
       its phases and s + 1.25 us.
     - Bench ``wake`` and ``tests/test_measure.py``.
   * - DR18
     - The CPU budget did not close.
     - high
     - Shorter settling in every bench, reltol = 1e-4 at a 0.1 ns step in
       place of a smaller step, the extracted core simulated with its fingers
       merged (three times cheaper), trtol kept at 7 beside d_cosim, a
       shorter wake bench, and chgtol = 1e-13, which halved the cost of
       every bench at under 0.1 % on the rings. The model bench runs without
       d_cosim and takes the transistors' codes from ring edges, but at 27 us
       of the core it costs about 7 CPU-minutes a corner, over the 5 of the
       fix, listed in signoff/pending.
     - ``doc/notes/cost.md`` with every bench's CPU and the CI wall time.

Review of the first cut (FC1 to FC5)
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - FC1
     - The starve gates moved 36 to 53 mV at every ring edge.
     - high
     - No starve gates any more. VN feeds one sink, and VG holds 7.5 pF.
     - Project row ``ring_kick`` (offset bench, every corner): the worst kick
       on VNA, VNB and both VG.
   * - FC2
     - KADC moved 2.3 % between 0.05 and 0.1 ns.
     - high
     - reltol = 1e-4 at 0.1 ns, 0.3 % from a run with a quarter of the step
       and tolerance on one ring. On the drawn core's two rings a quarter
       step with device bypass read the difference 5 % low, which turned out
       to be bypass's own error at a fine step; without it the quarter step
       lies 0.5 % from the benches' setting. chgtol = 1e-13 then halved the
       cost and moved the rings by under 0.1 %.
     - doc/notes/timestep.md, doc/notes/ring-pulling.md.
   * - FC3
     - The hysteresis comment said 3 mV, the trips 11.5 mV apart.
     - low
     - Static hysteresis 1.6 mV, the rest is lag. The comment says so.
     - ``make window-static``; doc/notes/window-degenerated-copies.md.
   * - FC4
     - The README cited four runs by letter.
     - low
     - The results table comes from one named CI run.
     - README.md.
   * - FC5
     - The wake bench's second EN phase followed 0.44 us of power-down.
     - medium
     - 2.04 us of power-down before the second phase, checked by the script.
     - Bench ``wake``; doc/notes/wake-settled-phase.md.

Revision 3 (DR19 to DR29)
-------------------------

A review of the built macro looked where no bench did (DR19 to DR23), and the
revised plan with its calibrated mode was reviewed as well (DR24 to DR29). The
calibrated mode is not built yet, so its findings name the runs that will cover
them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - DR19
     - The window's margin was lag: 1.4 to 2 mV of static hysteresis, the
       rest of the 20 mV between its trips on the window bench's 20 mV/us
       ramps was about 10 mV of lag each way, and the rising trip read
       61.1 mV at ff_hot against 65.
     - high
     - A wider switched sink gives 6 to 8.5 mV of static hysteresis, and each
       decision node is tied through about 1 MOhm to a replica of its
       inverter, which takes the lag to about 6.4 mV at 20 mV/us. The plan's
       3 mV is not met: the pair's own outputs lag 2.1 mV there, and the
       window cannot change them (doc/notes/window-lag.md, listed in
       signoff/pending).
     - Bench ``window_dc`` (slow ramps, bias, pair and window) at every
       corner, rows window_hysteresis_high and _low and window_centre_high
       and _low, and its 30 samples at tt for the 3-sigma rows of both static
       trips; bench ``window`` for the specification's rows; planted fault
       ``window_ratio`` (caught by window_centre_high).
   * - DR20
     - EN from VDDD drove VDDA gates: with VDDA at 1.98 V and VDDD at 1.62 V
       the power-down pull-ups kept 0.36 V of gate drive and ring A fell from
       106.5 to 83.2 MHz.
     - high
     - EN goes onto VDDA once, in lunro_level, and every VDDA gate takes its
       output. The restorers drive their VDDD output from the latch side that
       is low while the ring is stopped, and the window latches its flags onto
       VDDD, so neither draws current in power-down at either split. The
       split bench also found that the bench supplies made VDDD wrong whenever
       the supplies were split (doc/notes/supply-split.md).
     - Bench ``split`` at every corner, VDDA 1.98 V with VDDD 1.62 V and the
       reverse: rows split_gain, split_offset, split_clocks, split_flags and
       split_powerdown (tt). CI run of 90d2da8: KADC 262.3 to 274.6 kHz/mV,
       offset 0.79 to 0.90 mV, power-down 0.004 uA at tt.
   * - DR21
     - The tail's mid nodes fell to -1.9 V at every wake-up at ff_hot, because
       their holds let go before the bias kick.
     - high
     - A core port HOLD_N, raised by the bias once EN is high and the kick is
       over, holds ta and tb. The power bench's row found four more nodes
       beyond 0.3 V of a rail, each now held or clamped
       (doc/notes/node-excursion.md).
     - Bench ``power`` at every corner, rows node_low and node_high over every
       internal node of the level shifter, the bias, the pair and the core's
       wake-up circuit; planted fault ``tail_hold`` (caught by node_low). CI
       run of 90d2da8: lowest node -0.153 V, highest 0.247 V over VDDA.
   * - DR22
     - Wake-up is worst at the range ends, where the bench never ran: s from
       ring edges 0.64 us at -240 mV and 0.63 us at +225 mV at ss_cold.
     - high
     - The wake bench's two wake-ups moved to -240 and +225 mV, each judged
       against its own end. The detector trips lower, and while the ring is
       held a follower presets VG near its final value in place of VSSA, with
       6.5 pF of rail capacitor in place of 7.5 pF. s is at most 0.459, 0.497
       and 0.535 us at tt, ss_cold and ff_hot (CI run of 90d2da8), so ff_hot
       misses by 35 ns: the
       kick overdrives the tail there (doc/notes/wake-range-ends.md, listed
       in signoff/pending).
     - Bench ``wake`` at every corner, row wake_settle, besides wake_up and
       wake_valid_codes.
   * - DR23
     - Supply rejection is worst at the range ends: at ss_cold and -240 mV a
       50 mV supply step moved D by 1.14 LSB, and the faster ring's sink kept
       about 40 mV.
     - high
     - The ripple bench now runs at -240 mV, the worst of -240, +120 and
       +225 mV at ss_cold (1.194, 0.382 and 0.942 LSB,
       doc/notes/ripple-input.md). There it reads 1.139 LSB at ss_cold (CI
       run of 90d2da8) against
       the specification's 1 LSB, and the faster sink keeps 49 mV against the
       plan's 0.1 V. The fix (a smaller V_ring or less degeneration) changes
       the ring's gain and is not made yet (doc/notes/sink-headroom.md, listed
       in signoff/pending).
     - Bench ``ripple`` at every corner; ``make headroom``.
   * - DR24
     - A tail taken from VREF over a resistor does not hold the gain: it goes
       as R^-0.79 today and would reach +31 % at the crossed corner.
     - high
     - The tail stays on IREF, and the gain is to be held by a calibration
       against VREF.
     - Not built yet: the calibrated mode, with the offset bench's calibrated
       gain per sample and ``make calibrate``.
   * - DR25
     - Switches that follow the CAL pin, while the logic runs the sequence,
       store real error as offset after a one-period CAL pulse, and leave the
       input shorted with VALID high through a power-down.
     - high
     - The switches are to follow cal_short and cal_step from the logic,
       shifted to VDDA by lunro_level; EN, CAL or RST_N falling aborts.
     - Not built yet: logic bench cases for the mode changes.
   * - DR26
     - Everything scaled with VREF would starve the rings during a soft-start.
     - medium
     - The tail stays on IREF, so in the plain mode VREF is only the
       reference; the calibration needs VREF settled.
     - Benches ``startup`` and ``iref_late`` as before; the calibration
       record at VREF 0.15 V is not built yet.
   * - DR27
     - A wake-up of 1.5 us cannot be met, since 1.25 us of the figure are the
       CLK wait, the sample and the output edge.
     - medium
     - s, the circuit's own part, is budgeted at 0.5 us at both range ends
       and every corner.
     - Bench ``wake``, row wake_settle (see DR22).
   * - DR28
     - The calibrated mode's runs would break the CPU budget.
     - high
     - The offset bench is to measure the gate on VREF and on VSSA in its own
       transient; the calibration's arithmetic runs on the model.
     - doc/notes/cost.md; the runs themselves are not built yet. The CI run
       of 90d2da8 is itself far over the budget (signoff/pending).
   * - DR29
     - The window flags would follow the calibration's step to VSSA.
     - medium
     - WIN_HI and WIN_LO are to be held low while the input is not VFB.
     - Not built yet: a logic bench case or a transistor run through a
       calibration.
