# Ring topology: starved through the ground rail

The first cut starved each of the five stages through its own small bias
devices, and its offset (sigma 35 mV) came from them. We compared two ways of
setting the ring current through one large matched path, on one ring with its
current path and restorer alone (`make ring-study`, schematic, 2026-12-20,
reltol 1e-4 and a 0.05 ns maximum step):

- A: five plain inverters between VDDA and a rail VG, pulled down by one
  degenerated copy of the branch load (the ring's only matched path), with 4 pF
  of MIM from VG to VDDA. The ring draws its own current from VG, so
  f = I / (C V_ring) with V_ring set by the ring devices' conduction.
- B: per-stage starving as in the first cut, but with long starve devices
  (pfet 4/2, nfet 2/2) mirrored 1:1 from pfet and nfet diodes of the same size,
  the diodes' gates decoupled by 200 um2 MOS capacitors.

The first cut's ring (small starve devices) ran in the same bench for
reference. Each ring took 7, 10 and 13 uA into a copy of its own load.

| ring | f at 10 uA, tt | df/dI tt | ss_cold | ff_hot | ss_cold_hv | ff_hot_lv | sigma(f)/f, 30 samples, tt |
|---|---|---|---|---|---|---|---|
| A, as drawn | 85.9 MHz | 7.54 MHz/uA | -3.6 % | -0.5 % | -0.4 % | -0.8 % | 0.28 % |
| B, long starve devices | 21.7 MHz | 1.15 MHz/uA | -30 % | -3 % | +13 % | -16 % | not run |
| first cut (B, small devices) | 125.7 MHz | 8.77 MHz/uA | -15 % | +17 % | -5 % | +5 % | 5.5 % |

ss_cold_hv is ss at -40 C and 1.98 V, ff_hot_lv is ff at 125 C and 1.62 V
(study/crossed.toml). The percentages are the ring's own gain against tt. The
pair's gain moves with res_high_po, about -8 % at ss_cold and +9 % at ff_hot,
so the converter's gain is the product of the two.

We took A. Its gain barely moves with corner or supply: the ring's nfets sit
with their sources at VG, about 0.6 V above their body, so V_ring is set by
the body-biased thresholds of both devices and moves only 7 % from tt to
ss_cold. Its frequency spread meets the 0.3 % a ring, and it is linear in
current (f = 7.54 I + 10.6 MHz with I in uA at tt), which keeps the pair's
third-order term the only curvature.

B with long starve devices is four times too slow at the plan's current. The
starve devices' gate-to-source capacitance sits on the switched node between
switch and starve device and is charged every cycle, so a ring near 90 MHz
would need about 50 uA a ring and diodes of the same current density. The
first cut's small devices are fast but are what caused the offset.

The comparison was made with the ring at the branch current and 4 pF on VG,
before the core was drawn. The drawn wiring later halved the ring frequency,
so the ring now runs at twice the branch current with 7.5 pF on VG
(ring-current-doubled.md); its gain over corners is read from the offset bench
on the extracted core (kadc_khz_mv).

Two risks of A were checked in the macro's own benches. The rail VG must come
down at every wake-up (DR16): in power-down VG is held at VSSA, not VDDA, so
the ring starts at full supply and charges VG up to its operating point
itself, and the first stage is a NAND with EN so that the ring stops at its
rails in power-down without a fight. That is not enough at ss_cold, where the
wake-up is still late (wake-pilot.md). Every falling edge dumps about 45 fC into
VG, which the capacitor holds to 2.3 mV peak to peak or less (FC1, ring_kick
row).
