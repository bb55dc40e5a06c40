dc_linearity: eight DC inputs, one conversion each from power-down
.include $ROOT/benches/converter_fixture.spice

* Each point: 1.5 us of power-down while the input moves, then one conversion
* of 20 clock cycles, wake-up included. At 8 MHz the last point is followed by
* power-down to the end of the record.
.save v(inp_src) v(inn_src)
.param point={1.5u+20/fclk}
vrst rst_src 0 pwl(0 0 0.6u 0 0.601u {vddd})
vpd pd_src 0 pwl(0 {vddd}
+ {1*point-0.001u} {vddd} {1*point} 0 {2*point-1.5u} 0 {2*point-1.499u} {vddd}
+ {2*point-0.001u} {vddd} {2*point} 0 {3*point-1.5u} 0 {3*point-1.499u} {vddd}
+ {3*point-0.001u} {vddd} {3*point} 0 {4*point-1.5u} 0 {4*point-1.499u} {vddd}
+ {4*point-0.001u} {vddd} {4*point} 0 {5*point-1.5u} 0 {5*point-1.499u} {vddd}
+ {5*point-0.001u} {vddd} {5*point} 0 {6*point-1.5u} 0 {6*point-1.499u} {vddd}
+ {6*point-0.001u} {vddd} {6*point} 0 {7*point-1.5u} 0 {7*point-1.499u} {vddd}
+ {7*point-0.001u} {vddd} {7*point} 0 {8*point-1.5u} 0 {8*point-1.499u} {vddd}
+ {8*point-0.001u} {vddd} {8*point} 0 {9*point-1.5u} 0 {9*point-1.499u} {vddd})

* differential steps of 0.9/7 V from -0.45 V, each moved during power-down
vinp inp_src 0 pwl(0 {cm-0.225}
+ {2*point-1.4u} {cm-0.225} {2*point-1.39u} {cm-0.225+1*0.9/14}
+ {3*point-1.4u} {cm-0.225+1*0.9/14} {3*point-1.39u} {cm-0.225+2*0.9/14}
+ {4*point-1.4u} {cm-0.225+2*0.9/14} {4*point-1.39u} {cm-0.225+3*0.9/14}
+ {5*point-1.4u} {cm-0.225+3*0.9/14} {5*point-1.39u} {cm-0.225+4*0.9/14}
+ {6*point-1.4u} {cm-0.225+4*0.9/14} {6*point-1.39u} {cm-0.225+5*0.9/14}
+ {7*point-1.4u} {cm-0.225+5*0.9/14} {7*point-1.39u} {cm-0.225+6*0.9/14}
+ {8*point-1.4u} {cm-0.225+6*0.9/14} {8*point-1.39u} {cm-0.225+7*0.9/14})
vinn inn_src 0 pwl(0 {cm+0.225}
+ {2*point-1.4u} {cm+0.225} {2*point-1.39u} {cm+0.225-1*0.9/14}
+ {3*point-1.4u} {cm+0.225-1*0.9/14} {3*point-1.39u} {cm+0.225-2*0.9/14}
+ {4*point-1.4u} {cm+0.225-2*0.9/14} {4*point-1.39u} {cm+0.225-3*0.9/14}
+ {5*point-1.4u} {cm+0.225-3*0.9/14} {5*point-1.39u} {cm+0.225-4*0.9/14}
+ {6*point-1.4u} {cm+0.225-4*0.9/14} {6*point-1.39u} {cm+0.225-5*0.9/14}
+ {7*point-1.4u} {cm+0.225-5*0.9/14} {7*point-1.39u} {cm+0.225-6*0.9/14}
+ {8*point-1.4u} {cm+0.225-6*0.9/14} {8*point-1.39u} {cm+0.225-7*0.9/14})

.control
set wr_singlescale
set wr_vecnames
tran 1n 57.5u 0 20n uic
wrdata converter.txt v(inp_src) v(inn_src) v(DONE) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4) v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9)
.endc
.end
