wake: first conversions after 10 us of power-down
.include $ROOT/benches/converter_fixture.spice

vrst rst_src 0 pwl(0 0 0.6u 0 0.601u {vddd})
vpd pd_src 0 pwl(0 {vddd} 10.6u {vddd} 10.601u 0)
vinp inp_src 0 {cm+0.1}
vinn inn_src 0 {cm-0.1}
.save v(pd_src)

.control
set wr_singlescale
set wr_vecnames
tran 1n 23.5u 0 20n uic
wrdata converter.txt v(pd_src) v(DONE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9)
.endc
.end
