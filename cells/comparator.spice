* comparator: StrongARM latch with weak-inversion input pair and 6-bit capacitive offset trim
.subckt comparator INP INN CLKC OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VDDA VSS

* clock buffers on VDDA
xclock_bn clock_b CLKC VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ light input load on CLKC
xclock_bp clock_b CLKC VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ 2x nmos for equal edges
xclock_n clock clock_b VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives tail and six reset gates
xclock_p clock clock_b VDDA VDDA sg13_lv_pmos w=2u l=0.13u $ 2x nmos for equal edges

* tail
* A narrow, long tail in triode limits the evaluation current, so that the
* pair stays in weak inversion up to ff_hot while ss_cold still decides in time.
xtail tail clock VSS VSS sg13_lv_nmos w=1u l=1.3u

* input pair, drains are the integrating nodes Di+ (dip) and Di- (din)
* W/L of 200 keeps the pair in weak inversion at every corner. Its 32 um^2 of
* gate per side leaves about 1 mV sigma of untrimmed offset.
xinput_p dip INP tail VSS sg13_lv_nmos w=80u l=0.4u ng=8
xinput_n din INN tail VSS sg13_lv_nmos w=80u l=0.4u ng=8

* regenerative latch
* Latch nmos area is 2.4 um^2 because its threshold mismatch reaches the input
* divided only by the integration gain, about 10 at tt (latch threshold of
* 0.36 V over n*kT/q of 36 mV).
xlatch_np latch_n latch_p dip VSS sg13_lv_nmos w=4u l=0.6u ng=2
xlatch_nn latch_p latch_n din VSS sg13_lv_nmos w=4u l=0.6u ng=2
xlatch_pp latch_n latch_p VDDA VDDA sg13_lv_pmos w=2u l=0.4u $ long for matching, regeneration still under 10 ns
xlatch_pn latch_p latch_n VDDA VDDA sg13_lv_pmos w=2u l=0.4u $ as xlatch_pp

* reset to VDDA while CLKC is low
xreset_lp latch_p clock VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ resets a small node in 62 ns
xreset_ln latch_n clock VDDA VDDA sg13_lv_pmos w=0.5u l=0.13u $ as xreset_lp
xreset_dp dip clock VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ resets Di+ with its 250 fF
xreset_dn din clock VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ as xreset_dp

* integrating capacitance
xcint_p dip VSS cap_cmim w=8.9u l=8.9u $ sets the window and the trim unit ratio
xcint_n din VSS cap_cmim w=8.9u l=8.9u $ as xcint_p

* latch output inverters
xset_n set latch_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ small load on the latch
xset_p set latch_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ 2x nmos
xclear_n clear latch_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ as xset_n
xclear_p clear latch_p VDDA VDDA sg13_lv_pmos w=0.6u l=0.13u $ as xset_p

* SR latch, NOR pair
xhold_pn1 hold_p clear VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, static NOR
xhold_pn2 hold_p hold_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, static NOR
xhold_pp1 hold_pm clear VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ series pair, 3x nmos
xhold_pp2 hold_p hold_n hold_pm VDDA sg13_lv_pmos w=1u l=0.13u $ series pair, 3x nmos
xhold_nn1 hold_n set VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, static NOR
xhold_nn2 hold_n hold_p VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, static NOR
xhold_np1 hold_nm set VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ series pair, 3x nmos
xhold_np2 hold_n hold_p hold_nm VDDA sg13_lv_pmos w=1u l=0.13u $ series pair, 3x nmos

* output buffers
xoutp_n OUTP hold_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ drives a buffer input and wire
xoutp_p OUTP hold_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ 2x nmos
xoutn_n OUTN hold_p VSS VSS sg13_lv_nmos w=0.5u l=0.13u $ as xoutp_n
xoutn_p OUTN hold_p VDDA VDDA sg13_lv_pmos w=1u l=0.13u $ as xoutp_p

* trim code buffers
* trim_t is high for a set bit and turns on its Di+ unit, trim_b turns on the Di- unit.
xtrim_b0n trim_b0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b0p trim_b0 TRIM0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t0n trim_t0 trim_b0 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t0p trim_t0 trim_b0 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b1n trim_b1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b1p trim_b1 TRIM1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t1n trim_t1 trim_b1 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t1p trim_t1 trim_b1 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b2n trim_b2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b2p trim_b2 TRIM2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t2n trim_t2 trim_b2 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t2p trim_t2 trim_b2 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b3n trim_b3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b3p trim_b3 TRIM3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t3n trim_t3 trim_b3 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t3p trim_t3 trim_b3 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b4n trim_b4 TRIM4 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b4p trim_b4 TRIM4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t4n trim_t4 trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t4p trim_t4 trim_b4 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b5n trim_b5 TRIM5 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_b5p trim_b5 TRIM5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t5n trim_t5 trim_b5 VSS VSS sg13_lv_nmos w=0.3u l=0.3u $ static, slow is fine
xtrim_t5p trim_t5 trim_b5 VDDA VDDA sg13_lv_pmos w=0.3u l=0.3u $ static, slow is fine

* trim bank on Di+
* The areas grow by less than 2x a bit, because a unit's switch junction is
* part of its load when it is off. The kit scales the plate area term of
* cap_cmim over its corners but not the edge term, so the large bits gain on
* the small ones at ff_hot and lose at ss_cold. The bits were sized against
* trip points at ff_hot, where the steps are largest, so that every carry
* there stays under 0.7 mV, and the whole bank so that ss_cold still spans
* 15 mV each way.
xbank_cp0 dip bank_p0 cap_cmim w=1.335u l=1.445u $ one step
xbank_cp1 dip bank_p1 cap_cmim w=1.815u l=2.015u $ 2 steps
xbank_cp2 dip bank_p2 cap_cmim w=2.485u l=2.72u $ 4 steps
xbank_cp3 dip bank_p3 cap_cmim w=3.485u l=3.76u $ 8 steps
xbank_cp4 dip bank_p4 cap_cmim w=4.46u l=5.695u $ 16 steps
xbank_cp5 dip bank_p5 cap_cmim w=6.75u l=7.415u $ 32 steps
xbank_sp0 bank_p0 trim_t0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sp1 bank_p1 trim_t1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sp2 bank_p2 trim_t2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sp3 bank_p3 trim_t3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sp4 bank_p4 trim_t4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ connects 16 units within the reset
xbank_sp5 bank_p5 trim_t5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ connects 32 units within the reset
xbank_rp0 bank_p0 clock precharge_p0 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rp1 bank_p1 clock precharge_p1 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rp2 bank_p2 clock precharge_p2 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rp3 bank_p3 clock precharge_p3 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rp4 bank_p4 clock precharge_p4 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rp5 bank_p5 clock precharge_p5 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_ep0 precharge_p0 trim_t0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_ep1 precharge_p1 trim_t1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_ep2 precharge_p2 trim_t2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_ep3 precharge_p3 trim_t3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_ep4 precharge_p4 trim_t4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_ep5 precharge_p5 trim_t5 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit

* trim bank on Di-
xbank_cn0 din bank_n0 cap_cmim w=1.335u l=1.445u $ one step
xbank_cn1 din bank_n1 cap_cmim w=1.815u l=2.015u $ 2 steps
xbank_cn2 din bank_n2 cap_cmim w=2.485u l=2.72u $ 4 steps
xbank_cn3 din bank_n3 cap_cmim w=3.485u l=3.76u $ 8 steps
xbank_cn4 din bank_n4 cap_cmim w=4.46u l=5.695u $ 16 steps
xbank_cn5 din bank_n5 cap_cmim w=6.75u l=7.415u $ 32 steps
xbank_sn0 bank_n0 trim_b0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sn1 bank_n1 trim_b1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sn2 bank_n2 trim_b2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sn3 bank_n3 trim_b3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ minimum, its junction is part of the unit
xbank_sn4 bank_n4 trim_b4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ connects 16 units within the reset
xbank_sn5 bank_n5 trim_b5 VSS VSS sg13_lv_nmos w=0.6u l=0.13u $ connects 32 units within the reset
xbank_rn0 bank_n0 clock precharge_n0 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rn1 bank_n1 clock precharge_n1 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rn2 bank_n2 clock precharge_n2 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rn3 bank_n3 clock precharge_n3 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rn4 bank_n4 clock precharge_n4 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_rn5 bank_n5 clock precharge_n5 VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, resets an unused unit
xbank_en0 precharge_n0 trim_b0 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_en1 precharge_n1 trim_b1 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_en2 precharge_n2 trim_b2 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_en3 precharge_n3 trim_b3 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_en4 precharge_n4 trim_b4 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit
xbank_en5 precharge_n5 trim_b5 VDDA VDDA sg13_lv_pmos w=0.15u l=0.13u $ minimum, enables the reset of an unused unit

.ends comparator
