lunro split: ring gain, offset, restored clocks and power-down current with VDDA and VDDD 0.36 V apart
.include supplies.spice
.include loads.spice
.include ../spice/lunro_core.spice
.include ../spice/lunro_restorer.spice
.include core_circuit.spice
.include ../spice/lunro_window.spice

xwin vna vnb vbn en_a win_hi win_lo vdda vddd vssa vssd lunro_window
.include flag_loads.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
vrst rst_src 0 0
ven en_src 0 pwl(0 0 0.3u 0 0.3005u {vddd})

* +15 mV and then -15 mV; the offset is where the line through the two crosses zero
vdv dv 0 pwl(0 0.015 1.25u 0.015 1.251u -0.015)
evfb vfb_src vref_src dv 0 1

.control
set num_threads=1

* VDDA high with VDDD low, then the reverse
foreach logic_supply 1.62 1.98
  let analog_supply = 3.6 - $logic_supply
  alterparam vddd = $logic_supply
  alterparam vdd = $&analog_supply
  reset
  save cka_r ckb_r i(vsense_a) i(vshift_d) win_hi win_lo
  tran 0.1n 2.05u 0 0.1n
  let half = $logic_supply / 2

  * power-down from the operating point with EN low
  meas tran ia_down avg i(vsense_a) from=0.1u to=0.3u
  meas tran id_down avg i(vshift_d) from=0.1u to=0.3u
  let powerdown_ua = (ia_down + id_down) * 1e6

  * 30 ring periods at each input, from the restored clocks
  meas tran pap trig v(cka_r) val=$&half rise=1 td=0.9u targ v(cka_r) val=$&half rise=31 td=0.9u
  meas tran pbp trig v(ckb_r) val=$&half rise=1 td=0.9u targ v(ckb_r) val=$&half rise=31 td=0.9u
  meas tran pan trig v(cka_r) val=$&half rise=1 td=1.7u targ v(cka_r) val=$&half rise=31 td=1.7u
  meas tran pbn trig v(ckb_r) val=$&half rise=1 td=1.7u targ v(ckb_r) val=$&half rise=31 td=1.7u
  let diff_pos = 30 / pap - 30 / pbp
  let diff_neg = 30 / pan - 30 / pbn
  let slope = (diff_pos - diff_neg) / 30
  let kadc_khz_mv = slope / 1e3
  let offset_mv = -(diff_pos + diff_neg) / 2 / slope

  * swing of each restored clock over VDDD while it runs
  meas tran cka_high max v(cka_r) from=0.9u to=1.25u
  meas tran cka_low min v(cka_r) from=0.9u to=1.25u
  meas tran ckb_high max v(ckb_r) from=0.9u to=1.25u
  meas tran ckb_low min v(ckb_r) from=0.9u to=1.25u
  let swing_a = (cka_high - cka_low) / $logic_supply
  let swing_b = (ckb_high - ckb_low) / $logic_supply

  * both flags stay low within +-15 mV
  meas tran win_hi_max max v(win_hi) from=0.9u to=2.05u
  meas tran win_lo_max max v(win_lo) from=0.9u to=2.05u
  let flag_high_v = max(win_hi_max, win_lo_max)

  echo "vdda = $&analog_supply, vddd = $logic_supply"
  echo "kadc_khz_mv = $&kadc_khz_mv"
  echo "offset_mv = $&offset_mv"
  echo "clock_swing = $&swing_a"
  echo "clock_swing = $&swing_b"
  echo "flag_high_v = $&flag_high_v"
  echo "powerdown_ua = $&powerdown_ua"
  rusage time
end
.endc
.end
