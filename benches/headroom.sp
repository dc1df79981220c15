lunro headroom: DC over the nine inputs, pair and tail voltages
.include fixture.spice

vrail rail 0 {vdd}
vclk clk_src 0 0
ven en_src 0 {vddd}
vrst rst_src 0 0
vdv dv 0 0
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
.endc
.end
