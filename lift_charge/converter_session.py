"""The whole converter in one ngspice process, one conversion from power-down a trial."""

import os
from pathlib import Path

from lift_charge.measure import MeasurementError, column, decode_codes, read_wrdata
from lift_charge.spice import Session, SimulationError, TimestepError

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# Reset and power-down end at 0.6 us. The MSB decision is made at 2.25 us and
# held by the comparator's latch, and DONE is high from 4.875 to 5.125 us.
FULL_STOP = 5.2e-6
MSB_STOP = 2.45e-6
MSB_READ = 2.4e-6

# XSPICE cuts trtol to 1 for every device once the logic is in the deck. We
# set it back to 7 for the transistors, which took a third off the CPU of a
# conversion at tt, and run a trial that stalls again at trtol 1, where the
# benches run through.
TRTOL = 7
FALLBACK_TRTOL = 1

STIMULUS = """
vrst rst_src 0 pwl(0 0 0.6u 0 0.601u {vddd})
vpd pd_src 0 pwl(0 {vddd} 0.6u {vddd} 0.601u 0)
.param vd=0
vinp inp_src 0 {cm+vd/2}
vinn inn_src 0 {cm-vd/2}
.save v(xdut.outp)
"""


def converter_deck(header, netlist):
    fixture = (ROOT / "benches/converter_fixture.spice").read_text()
    top = (ROOT / "cells/sar_adc.spice").read_text()
    fixture = fixture.replace(".include $ROOT/cells/sar_adc.spice", top)
    fixture = fixture.replace("$ROOT", str(ROOT))
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    return (f"converter trial deck\n.include {header}\n.include {netlist}\n.include {stdcells}\n"
            f"{fixture}\n{STIMULUS}\n.end\n")


class Converter:
    """Codes of DC inputs, each from a fresh start out of power-down."""

    def __init__(self, folder, header, netlist, supply):
        self.folder = Path(folder)
        self.supply = supply
        deck = self.folder / "converter_trial.sp"
        deck.write_text(converter_deck(header, netlist))
        self.session = Session(deck, self.folder / "converter_trial.log")
        self.session.run("set noaskquit\nset wr_singlescale\nset wr_vecnames")
        self.session.run(f"option xtrtol={TRTOL}")
        self.conversions = 0.0
        self.retries = 0

    def prepare(self, vd, trim_code, temperature):
        self.session.run(f"alterparam vd={vd:.9g}\nalterparam trim_code={trim_code}\nreset\n"
                         f"option temp={temperature:g}")

    def transient(self, stop):
        try:
            self.session.run(f"tran 1n {stop:g} 0 20n uic")
            return
        except TimestepError:
            self.retries += 1
        # The kit's models now and then stall in a regenerating latch. The same
        # trial at trtol 1 goes through, and at worst with a finer maximum step.
        self.session.run(f"option xtrtol={FALLBACK_TRTOL}")
        try:
            self.session.run(f"tran 1n {stop:g} 0 20n uic")
        except TimestepError:
            self.session.run(f"tran 1n {stop:g} 0 5n uic")
        finally:
            self.session.run(f"option xtrtol={TRTOL}")

    def code(self, vd, trim_code, temperature):
        self.prepare(vd, trim_code, temperature)
        self.transient(FULL_STOP)
        record = self.folder / "trial.txt"
        bits = " ".join(f"v(CODE{weight})" for weight in range(10))
        self.session.run(f"wrdata {record} v(DONE) {bits}")
        columns = read_wrdata(record)
        codes = decode_codes(column(columns, "time"), column(columns, "done"),
                             [column(columns, f"code{weight}") for weight in range(10)], self.supply)
        if len(codes) != 1:
            raise MeasurementError(f"expected one code at vd={vd}, found {len(codes)}")
        self.conversions += 1
        return codes[0][1]

    def msb(self, vd, trim_code, temperature):
        """The first decision alone, read from the comparator when it is stored."""
        self.prepare(vd, trim_code, temperature)
        self.transient(MSB_STOP)
        level = self.session.value("msb_level", f"meas tran msb_level find v(xdut.outp) at={MSB_READ:g}")
        if 0.3 * self.supply < level < 0.7 * self.supply:
            raise SimulationError(f"comparator output {level:.3f} V is no decision at vd={vd}")
        self.conversions += MSB_STOP / FULL_STOP
        return level > self.supply / 2

    def drawn_capacitors(self):
        """One unit of C8 and C0 as the kit drew them for this sample, in fF.

        dac_weights prints the same two, so the two benches can be shown to
        see the same mismatch draws. It needs a transient run before it.
        """
        found = self.session.values(
            "let c8_unit0_ff = @c.xdut.xdac.xc8_0.c1[capacitance] * 1e15\n"
            "let c0_ff = @c.xdut.xdac.xc0_0.c1[capacitance] * 1e15\n"
            "print c8_unit0_ff c0_ff")
        if "c8_unit0_ff" not in found or "c0_ff" not in found:
            raise SimulationError("no drawn capacitor values")
        return found["c8_unit0_ff"], found["c0_ff"]

    def close(self):
        self.session.close()
