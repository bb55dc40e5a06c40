#!/usr/bin/env python3
"""Print the cs_dac cell (unit capacitor arrays, switches and their drivers) to stdout.

Usage: python3 cells/gen_cs_dac.py > cells/cs_dac.spice
"""

BITS = 9
W_MIN = 0.15

# Sizes for C8 in um. The switches of the other bits take them times
# C_k / C8, down to the minimum width. Their gate drivers do the same down to
# the small-bit sizes, which were set on C0 for gate ramps as even as C8's.
# A series device narrower than the minimum is made up by a longer channel.
SHARE_N = 15.36      # sharing nmos, and the pmos beside it
SHARE_PMOS_L = 0.40  # sharing pmos length, against leakage at 1.08 V
PRE_W = 1.02         # bottom plate precharge nmos
NAND_N = 0.90        # pmos gate: series pull-down sets the closing ramp
NAND_P = 4.50
NOR_P = 0.90         # nmos gate: series pull-up sets the closing ramp
NOR_N = 0.75
SMALL_NAND_N = 0.034
SMALL_NOR_P = 0.54
SMALL_NOR_N = 0.25
DELAY_L = 6.0        # length of the weak pull-down that delays the connect
HEADER_L = 0.40      # power-down headers, long because a long pmos leaks less


def um(value):
    return f"{max(W_MIN, round(value, 2)):.2f}u"


def nmos(name, d, g, s, w, reason, l="0.13u", ng=1):
    fingers = f" ng={ng}" if ng > 1 else ""
    return f"xm{name} {d} {g} {s} VSS sg13_lv_nmos w={w} l={l}{fingers} $ {reason}"


def pmos(name, d, g, s, w, reason, l="0.13u", ng=1):
    fingers = f" ng={ng}" if ng > 1 else ""
    return f"xm{name} {d} {g} {s} VDDA sg13_lv_pmos w={w} l={l}{fingers} $ {reason}"


def inverter(name, out, inp, wn, wp, reason, vdd="VDDA", vss="VSS"):
    return [pmos(name + "p", out, inp, vdd, wp, reason),
            nmos(name + "n", out, inp, vss, wn, reason)]


def length(w):
    return f"{0.13 * max(1.0, W_MIN / w):.2f}u"


def weak_nmos(name, d, g, s, w, reason):
    # A long nmos of this kit leaks more, not less, because its threshold
    # falls with length, so a weak device is made of two series halves.
    full = 0.13 * max(1.0, W_MIN / w)
    if full < 0.5:
        return [nmos(name, d, g, s, um(w), reason, l=f"{full:.2f}u")]
    half = f"{full / 2:.2f}u"
    return [nmos(name + "1", d, g, name + "_half", um(w), reason, l=half),
            nmos(name + "2", name + "_half", g, s, um(w), reason, l=half)]


def nand2(name, out, a, b, wn, wp, reason, vss="VSS"):
    return [pmos(name + "pa", out, a, "VDDA", um(wp), reason),
            pmos(name + "pb", out, b, "VDDA", um(wp), reason),
            *weak_nmos(name + "na", out, a, name + "_mid", wn, reason),
            *weak_nmos(name + "nb", name + "_mid", b, vss, wn, reason)]


def nor2(name, out, a, b, wn, wp, reason, vdd="VDDA"):
    return [pmos(name + "pa", name + "_mid", a, vdd, um(wp), reason, l=length(wp)),
            pmos(name + "pb", out, b, name + "_mid", um(wp), reason, l=length(wp)),
            nmos(name + "na", out, a, "VSS", um(wn), reason),
            nmos(name + "nb", out, b, "VSS", um(wn), reason)]


def gate(name, plate, node, gn, gp, wn, wp, reason):
    # drain on P or N: with even ng it is the inner, smaller diffusion
    return [nmos(name + "n", node, gn, plate, um(wn), reason, ng=2 if wn >= 2.5 else 1),
            pmos(name + "p", node, gp, plate, um(wp), reason, l=f"{SHARE_PMOS_L:.2f}u",
                 ng=2 if wp >= 2.5 else 1)]


def bit(k):
    scale = 2.0 ** (k - 8)
    top, bot = f"top{k}", f"bot{k}"
    con, pol = f"CON{k}", f"POL{k}"
    conb, cond, condb, polb = f"conb{k}", f"cond{k}", f"condb{k}", f"polb{k}"
    # "dir" closes with POL = 0 (top to P, bottom to N), "rev" with POL = 1
    sp_dir, sn_dir, sp_rev, sn_rev = f"sp_dir{k}", f"sn_dir{k}", f"sp_rev{k}", f"sn_rev{k}"

    out = [f"* C{k}: {2 ** k} units of 2.5 x 2.5 um, so that every bit has the same perimeter share"]
    out += [f"xc{k}_{i} {top} {bot} cap_cmim w=2.5u l=2.5u" for i in range(2 ** k)]
    out += [f"xwt{k} {top} VSS cparasitic c={0.04 * 2 ** k:.2f}f $ top plate wiring, 0.04 fF a unit",
            f"xwb{k} {bot} VSS cparasitic c={0.08 * 2 ** k:.2f}f $ bottom plate wiring, 0.08 fF a unit",
            ""]

    # The precharge switches leave part of their channel and gate charge on
    # the plates when they open, and it is shared with the capacitor's own.
    # The top pmos is W_MIN per unit from C0 up, so that its part scales with
    # C. It is one finger, because a folded pmos shares its drain diffusion,
    # which gives the large bits less junction per unit and moved the MSB by
    # 0.3 LSB. The bottom nmos stays narrow, since it leaks out of N or P for
    # the rest of the conversion (1 nA/um at ff_hot). The top pmos keeps the
    # minimum length: at 0.40 um its larger channel charge lifted the floating
    # plates further above VREF and made the MSB heavier at ff, 1.08 V, 85 C.
    out += ["* precharge"]
    top_w = W_MIN * 2 ** k
    out += [pmos(f"pt{k}", top, "pre_p", "VREF", um(top_w), "W_MIN per unit, one finger"),
            nmos(f"pb{k}", bot, "pre_n", "VSS", um(PRE_W * scale), "scaled with C above the minimum"),
            ""]

    # A waiting top plate sits near VREF under pmos gates at VDDA, so at
    # 1.08 V these pmos are held off by 80 mV only, and at ff and 85 C they
    # leak waiting charge into P and N. At SHARE_PMOS_L they leak about ten
    # times less. The bottom plate pmos are as long, so that both plates of a
    # bit draw the same channel charge when they close.
    out += ["* sharing"]
    w = SHARE_N * scale
    reason = "scaled with C"
    out += gate(f"tp{k}", top, "P", sn_dir, sp_dir, w, w, reason)
    out += gate(f"bn{k}", bot, "N", sn_dir, sp_dir, w, w, reason)
    out += gate(f"tn{k}", top, "N", sn_rev, sp_rev, w, w, reason)
    out += gate(f"bp{k}", bot, "P", sn_rev, sp_rev, w, w, reason)
    out.append("")

    # The weak pull-down makes the delay: conb falls slowly when CON rises,
    # and rises at once when CON falls, so the switches open without delay.
    out += ["* connect delay"]
    logic_vss, logic_vdd = f"logic_vss{k}", f"logic_vdd{k}"
    out += [pmos(f"dly{k}p", conb, con, "VDDA", "0.30u", "fast rise, opens the switches"),
            nmos(f"dly{k}n", conb, con, logic_vss, "0.15u", "weak pull-down sets the closing delay",
                 l=f"{DELAY_L:.1f}u"),
            f"xcd{k} {conb} VSS cap_cmim w=2u l=2u $ delay load, linear and corner-stable"]
    out += inverter(f"cd{k}", cond, conb, "0.30u", "0.60u", "two NAND2 inputs and one inverter",
                    vdd=logic_vdd)
    out += inverter(f"cb{k}", condb, cond, "0.30u", "0.60u", "two NOR2 inputs", vss=logic_vss)
    out += inverter(f"pi{k}", polb, pol, um(0.3 * scale), um(0.6 * scale), "one NAND2 and one NOR2 input",
                    vss=logic_vss)
    out.append("")

    # The pmos and nmos gates of a path ramp together from two gates in
    # parallel. A plate pair floats on a few tens of fF, so a lead of either
    # gate pulls it past a rail. The NAND gates are three times their first
    # size because the long sharing pmos have three times the gate area, and
    # twice on the small bits, where the fixed overlap and wiring are a larger
    # part of the load. The NOR pull-ups are a fifth stronger than at first to
    # make up for their power-down header.
    out += ["* gate drivers, one for both plates of a polarity"]
    reason = "scaled with its gate load"
    nand_n, nand_p = max(NAND_N * scale, SMALL_NAND_N), NAND_P * scale
    nor_n, nor_p = max(NOR_N * scale, SMALL_NOR_N), max(NOR_P * scale, SMALL_NOR_P)
    out += nand2(f"pd{k}", sp_dir, cond, polb, nand_n, nand_p, reason, vss=f"nand_vss{k}")
    out += nor2(f"nd{k}", sn_dir, condb, pol, nor_n, nor_p, reason, vdd=f"nor_vdd{k}")
    out += nand2(f"pr{k}", sp_rev, cond, pol, nand_n, nand_p, reason, vss=f"nand_vss{k}")
    out += nor2(f"nr{k}", sn_rev, condb, polb, nor_n, nor_p, reason, vdd=f"nor_vdd{k}")
    out.append("")
    return out


def power_down(k):
    # Only the half of each gate that is off in power-down is cut, so every
    # node keeps being driven to its power-down level: the NAND outputs high
    # (pmos switches open), the NOR outputs low (nmos switches open).
    scale = 2.0 ** (k - 8)
    nand_n = max(NAND_N * scale, SMALL_NAND_N)
    nor_p = max(NOR_P * scale, SMALL_NOR_P)
    return [f"* C{k} drivers",
            nmos(f"fn{k}", f"nand_vss{k}", "pdb", "VSS", um(2 * nand_n), "twice the series pair"),
            pmos(f"hn{k}", f"nor_vdd{k}", "PD", "VDDA", um(4 * nor_p), "four times the series pair",
                 l=f"{HEADER_L:.2f}u"),
            nmos(f"fl{k}", f"logic_vss{k}", "pdb", "VSS", "0.30u", "connect delay, condb and polb pull-downs"),
            pmos(f"hl{k}", f"logic_vdd{k}", "PD", "VDDA", "1.20u", "twice the cond pull-up", l=f"{HEADER_L:.2f}u"),
            ""]


def cell():
    ports = ["P", "N", "VREF", "PRE", "PD"] + [f"CON{k}" for k in range(BITS)] \
        + [f"POL{k}" for k in range(BITS)] + ["VDDA", "VSS"]
    lines = ["* cs_dac: generated by cells/gen_cs_dac.py, do not edit by hand",
             "* python3 cells/gen_cs_dac.py > cells/cs_dac.spice",
             "",
             ".subckt cs_dac " + " ".join(ports),
             "",
             "* comparison node wiring",
             "xwp P VSS cparasitic c=30f $ route along the switch column to track-and-hold and comparator",
             "xwn N VSS cparasitic c=30f $ same as P",
             "",
             "* precharge driver, shared by every capacitor",
             "* pre_p follows pre_n, so that the bottom plate switch closes first and opens first.",
             "* pre_p rises slowly, because the top plates float with their bottom plates",
             "* when it rises. On a fast edge the overlap of the top switch kicked them 20 to",
             "* 90 mV above VREF, which at 1.08 V leaves no hold-off on the pmos at the top",
             "* plate. On the slow edge the switch bleeds that charge back to VREF while it",
             "* turns off. The first connect (conb8 falling) pulls pre_p up firmly before C8",
             "* is shared, so that the top plate swings cannot couple it down, and finishes",
             "* the edge when a fast clock brings the first connect sooner."]
    lines += inverter("pr1", "pre_x", "PRE", "0.30u", "0.60u", "drives one inverter", vss="pre_vss")
    lines += inverter("pr2", "pre_n", "pre_x", "0.30u", "0.60u", "nine small nmos gates", vdd="pre_vdd")
    lines += [pmos("pr3p", "pre_p", "pre_n", "VDDA", "0.15u", "slow rise, about 200 ns", l="6.0u"),
              nmos("pr3n", "pre_p", "pre_n", "pre_vss", "0.30u", "77 um of top switch gate")]
    lines += ["xwpren pre_n VSS cparasitic c=10f $ runs past all nine capacitors",
              "xwprep pre_p VSS cparasitic c=10f $ runs past all nine capacitors",
              ""]
    for k in reversed(range(BITS)):
        lines += bit(k)

    # Devices added after the first cut go last, so that every earlier device
    # keeps its mismatch draw in the fixed-seed samples.
    lines += ["* precharge hold",
              pmos("pre_hold", "pre_p", "conb8", "VDDA", "0.60u", "finishes the rise at the first connect"),
              "",
              "* power-down footers and headers of the switch drivers",
              pmos("pdbp", "pdb", "PD", "VDDA", "0.30u", "long against its own leakage", l="0.40u"),
              nmos("pdbn", "pdb", "PD", "VSS", "0.30u", "drives the footer gates"),
              "xwpdb pdb VSS cparasitic c=10f $ runs along the switch row",
              nmos("fpre", "pre_vss", "pdb", "VSS", "0.60u", "two 0.3 um pull-downs"),
              pmos("hpre", "pre_vdd", "PD", "VDDA", "2.40u", "about the pre_n pull-up", l=f"{HEADER_L:.2f}u"),
              ""]
    for k in reversed(range(BITS)):
        lines += power_down(k)
    lines.append(".ends cs_dac")
    return "\n".join(lines)


if __name__ == "__main__":
    print(cell())
