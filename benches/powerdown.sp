powerdown: analog supply and reference current in power-down, clock running
.include $ROOT/benches/converter_fixture.spice

vrst rst_src 0 pwl(0 0 0.6u 0 0.601u {vddd})
vpd pd_src 0 {vddd}
vinp inp_src 0 {cm+0.2}
vinn inn_src 0 {cm-0.2}
.save i(vdda) i(vref)

.control
set wr_singlescale
set wr_vecnames
tran 1n 12u 0 20n uic
wrdata converter.txt i(vdda) i(vref)
.endc
.end
