device characterisation scratch
vg g 0 0.5
vd d 0 0.6
vs s 0 0.15
vb b 0 0
xm d g s b sg13_lv_nmos w=10u l=1u
vgp gp 0 0.5
vdp dp 0 0.6
xmp dp gp 0 0 sg13_lv_nmos w=10u l=0.13u
.control
dc vg 0.1 1.0 0.01
let id = -i(vd)
let gm = deriv(id, v(g))
let ratio = id/gm
let idp = -i(vdp)
let gmp = deriv(idp, v(g))
let ratiop = idp/gmp
wrdata /tmp/cmp/nchar_ff_hot.txt id ratio idp ratiop
echo "input_noise_mv = 0.1"
.endc
.end
