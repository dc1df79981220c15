* lunro bench loads: each restored ring clock into the kit's clock buffer
* The loads have their own supply so that the macro's VDDD current stays apart.
vload vload 0 {vddd}
xbufa cka_r 0 0 vload vload cka sky130_fd_sc_hd__clkbuf_2
xbufb ckb_r 0 0 vload vload ckb sky130_fd_sc_hd__clkbuf_2
cbufa cka 0 5f
cbufb ckb 0 5f
