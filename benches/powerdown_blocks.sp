powerdown_blocks: power-down current of each analog block, from a transient

* The blocks are wired as in the converter, each on its own VDDA branch, with
* every control input held at its power-down level by a kit buffer. The
* mean is taken over the same window as the powerdown bench.

.param cm={vref/2}

* supplies, one branch a block
vdda vdda_src 0 {vdd}
rdda vdda_src vdda_rail 0.5
vth_dd vdda_rail vdda_th 0
vdac_dd vdda_rail vdda_dac 0
vcmp_dd vdda_rail vdda_cmp 0
vddd VDDD 0 {vddd}
vref vref_src 0 {vref}
rref vref_src VREF 100

* input, as in the powerdown bench
vinp inp_src 0 {cm+0.2}
vinn inn_src 0 {cm-0.2}
rinp inp_src INP 100
rinn inn_src INN 100

* control inputs at their power-down levels
vlow low 0 0
xotrack TRACK low VDDD 0 sg13g2_buf_2
xopre PRE low VDDD 0 sg13g2_buf_2
xoclkc CLKC low VDDD 0 sg13g2_buf_2
xocon CON low VDDD 0 sg13g2_buf_1
xopol POL low VDDD 0 sg13g2_buf_1
vhigh high 0 {vddd}
xipd PD high VDDD 0 sg13g2_buf_1

* trim code 32 on pins
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vddd}

xth INP INN P N TRACK vdda_th 0 track_hold
xdac P N VREF PRE PD CON CON CON CON CON CON CON CON CON POL POL POL POL POL POL POL POL POL vdda_dac 0 cs_dac
xcmp P N CLKC OUTP OUTN trim_low trim_low trim_low trim_low trim_low trim_high vdda_cmp 0 comparator
xicmp comp_b OUTP VDDD 0 sg13g2_buf_1
xicmpn compn_b OUTN VDDD 0 sg13g2_buf_1

.save i(vth_dd) i(vdac_dd) i(vcmp_dd) i(vref)

.control
tran 1n 12u 0 20n uic
meas tran th_a avg i(vth_dd) from=7u to=12u
meas tran dac_a avg i(vdac_dd) from=7u to=12u
meas tran cmp_a avg i(vcmp_dd) from=7u to=12u
meas tran ref_a avg i(vref) from=7u to=12u
let th_na = 1e9*th_a
let dac_na = 1e9*dac_a
let cmp_na = 1e9*cmp_a
let ref_na = -1e9*ref_a
let total_na = th_na + dac_na + cmp_na + ref_na
echo "pd_track_hold_na = $&th_na"
echo "pd_dac_vdda_na = $&dac_na"
echo "pd_dac_vref_na = $&ref_na"
echo "pd_comparator_na = $&cmp_na"
echo "pd_blocks_na = $&total_na"
.endc
.end
