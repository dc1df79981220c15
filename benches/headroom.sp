lunro headroom: DC over the nine inputs, pair and tail voltages, and each ring's sink while it runs
.include fixture.spice

* The DC sweep takes the dc values. A ring's DC point is its unstable equilibrium, with
* every stage at its switching threshold, so the sinks are read from a transient instead:
* EN at 20 ns, then the nine inputs for 0.8 us each, averaged over the last 0.3 us.
vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 dc {vddd} pwl(0 0 20n 0 20.5n {vddd})
vrst rst_src 0 0
vdv dv 0 dc 0 pwl(0 -0.240 0.8u -0.240 0.81u -0.180 1.6u -0.180 1.61u -0.120 2.4u -0.120 2.41u -0.060
+ 3.2u -0.060 3.21u 0 4.0u 0 4.01u 0.060 4.8u 0.060 4.81u 0.120 5.6u 0.120 5.61u 0.180 6.4u 0.180 6.41u 0.225)
evfb vfb_src vref_src dv 0 1

.control
set num_threads=1
foreach level -0.240 -0.180 -0.120 -0.060 0 0.060 0.120 0.180 0.225
  alter vdv dc = $level
  op
  let dv_mv = $level * 1000
  let vsd_pair_a = v(xdut.xcore.xpair.sa) - v(xdut.vna)
  let vsd_pair_b = v(xdut.xcore.xpair.sb) - v(xdut.vnb)
  let vsd_tail_b = v(vdda) - v(xdut.xcore.xpair.sb)
  let casc_margin_a = v(xdut.xcore.xpair.ta) - v(xdut.xcore.xpair.sa) - @m.xdut.xcore.xpair.xmca.msky130_fd_pr__pfet_01v8[vdsat]
  let casc_margin_b = v(xdut.xcore.xpair.tb) - v(xdut.xcore.xpair.sb) - @m.xdut.xcore.xpair.xmcb.msky130_fd_pr__pfet_01v8[vdsat]
  let vna = v(xdut.vna)
  let vnb = v(xdut.vnb)
  print dv_mv vsd_pair_a vsd_pair_b vsd_tail_b casc_margin_a casc_margin_b vna vnb
end

* sinks
save dv xdut.xcore.xringa.vg xdut.xcore.xringb.vg xdut.xcore.xringa.src xdut.xcore.xringb.src
tran 0.1n 7.2u 0 0.1n
rusage time
let stop = 0.8u
foreach level -0.240 -0.180 -0.120 -0.060 0 0.060 0.120 0.180 0.225
  let start = stop - 0.3u
  meas tran vg_a avg v(xdut.xcore.xringa.vg) from=$&start to=$&stop
  meas tran vg_b avg v(xdut.xcore.xringb.vg) from=$&start to=$&stop
  meas tran src_a avg v(xdut.xcore.xringa.src) from=$&start to=$&stop
  meas tran src_b avg v(xdut.xcore.xringb.src) from=$&start to=$&stop
  let dv_mv = $level * 1000
  let vds_sink_a = vg_a - src_a
  let vds_sink_b = vg_b - src_b
  print dv_mv vg_a vg_b vds_sink_a vds_sink_b
  let stop = stop + 0.8u
end
.endc
.end
