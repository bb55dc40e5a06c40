* track_hold: differential transmission-gate sampler onto C_TH
.subckt track_hold INP INN P N TRACK VDDA VSS

* Input inverter
XM1 track_inverted TRACK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load, two branch inputs
XM2 track_inverted TRACK VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ 2x nmos, sets both branches' sampling edge

* Complementary branches
* The inverting branch and the pass branch have about the same delay, and the
* weak cross-coupled pair pulls their edges together, so that the nmos and
* pmos gates below cross their midpoints within about 50 ps of each other.
XM3 branch_true track_inverted VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ matches the pass branch delay
XM4 branch_true track_inverted VDDA VDDA sg13_lv_pmos w=1u l=0.25u ng=1 $ long, off in hold and leaks 6x less
XM5 track_inverted VDDA branch_complement VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 $ pass branch, delay of one inverter
XM6 track_inverted VSS branch_complement VDDA sg13_lv_pmos w=1u l=0.13u ng=1 $ pass branch, 2x nmos
XM7 branch_complement branch_true VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, aligns edges only
XM8 branch_complement branch_true VDDA VDDA sg13_lv_pmos w=0.3u l=0.25u ng=1 $ weak, long for leakage
XM9 branch_true branch_complement VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 $ minimum, aligns edges only
XM10 branch_true branch_complement VDDA VDDA sg13_lv_pmos w=0.3u l=0.25u ng=1 $ weak, long for leakage

* Gate drivers
* The sampling edge is the fall of gate_n (XM11) and the rise of gate_p
* (XM14). The nmos gates are about twice the load of the pmos gates, so XM11 is
* as wide as XM14, for 0.2 to 0.3 ns edges that cross together.
XM11 gate_n branch_complement VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 $ sampling edge, matched to XM14
XM12 gate_n branch_complement VDDA VDDA sg13_lv_pmos w=2u l=0.25u ng=1 $ track start only, long for hold leakage
XM13 gate_p branch_true VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 $ track start only
XM14 gate_p branch_true VDDA VDDA sg13_lv_pmos w=2.5u l=0.13u ng=1 $ sampling edge, matched to XM11

* Transmission gates
* The kit's sg13_lv devices have a threshold that falls with length (reverse
* short-channel effect) and with finger width. At ss_cold and 0.54 V the nmos
* at l=0.5u and 12 um fingers conducts 20x more per um than at l=0.13u, 1 um
* fingers, so the nmos is long and wide-fingered. The drain (inner
* diffusion, smaller junction) faces P and N.
XMN1 P gate_n INP VSS sg13_lv_nmos w=24u l=0.5u ng=2 $ ss_cold mid-rail conductance, 12 um fingers
XMP1 P gate_p INP VDDA sg13_lv_pmos w=32u l=0.18u ng=4 $ carries the upper half of the range
XMN2 N gate_n INN VSS sg13_lv_nmos w=24u l=0.5u ng=2 $ as XMN1
XMP2 N gate_p INN VDDA sg13_lv_pmos w=32u l=0.18u ng=4 $ as XMP1

* C_TH, P side
* four 4.713 pF pieces and a 1.064 pF trim piece, 19.92 pF
XCP1 P VSS cap_cmim w=56u l=56u $ 3136 um2, under the 5625 um2 limit
XCP2 P VSS cap_cmim w=56u l=56u $ as XCP1
XCP3 P VSS cap_cmim w=56u l=56u $ as XCP1
XCP4 P VSS cap_cmim w=56u l=56u $ as XCP1
XCP5 P VSS cap_cmim w=26.58u l=26.58u $ trim piece, sets 1022 codes per volt at tt

* C_TH, N side
XCN1 N VSS cap_cmim w=56u l=56u $ as XCP1
XCN2 N VSS cap_cmim w=56u l=56u $ as XCP1
XCN3 N VSS cap_cmim w=56u l=56u $ as XCP1
XCN4 N VSS cap_cmim w=56u l=56u $ as XCP1
XCN5 N VSS cap_cmim w=26.58u l=26.58u $ as XCP5

* Wire loads
XW1 P VSS cparasitic c=20f $ across the capacitor array
XW2 N VSS cparasitic c=20f $ across the capacitor array
XW3 gate_n VSS cparasitic c=5f $ to both nmos gates
XW4 gate_p VSS cparasitic c=5f $ to both pmos gates
XW5 INP VSS cparasitic c=5f $ pin to switch
XW6 INN VSS cparasitic c=5f $ pin to switch

.ends track_hold
