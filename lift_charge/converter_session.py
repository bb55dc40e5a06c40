"""The whole converter, one conversion from power-down a trial, each trial in an ngspice of its own."""

import os
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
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


@dataclass(frozen=True)
class Tolerances:
    trtol: int
    max_step: float


# XSPICE cuts trtol to 1 for every device once the logic is in the deck. A
# trial first runs at trtol 12, which takes 45% fewer Newton iterations than
# trtol 1 and 11% fewer than 7, and the kit's models now and then stall there
# in a regenerating latch. A stalled trial then runs again in a fresh ngspice
# at trtol 1, where the plain decks run through, and at worst with a finer
# maximum step.
ATTEMPTS = (Tolerances(12, 20e-9), Tolerances(1, 20e-9), Tolerances(1, 5e-9))

# The benches that a code of dc_linearity holds stay at trtol 1: trtol 7 and
# 12 each moved one code of dc_linearity at ff_hot by one. They gain only the
# retry with the finer step.
FIXTURE_ATTEMPTS = (Tolerances(1, 20e-9), Tolerances(1, 5e-9))

STIMULUS = """
vrst rst_src 0 pwl(0 0 0.6u 0 0.601u {vddd})
vpd pd_src 0 pwl(0 {vddd} 0.6u {vddd} 0.601u 0)
.param vd=0
vinp inp_src 0 {cm+vd/2}
vinn inn_src 0 {cm-vd/2}
.save v(xdut.outp)
"""


def converter_deck(header, netlist, stimulus=STIMULUS, parameters=""):
    fixture = (ROOT / "benches/converter_fixture.spice").read_text()
    top = (ROOT / "cells/sar_adc.spice").read_text()
    fixture = fixture.replace(".include $ROOT/cells/sar_adc.spice", top)
    fixture = fixture.replace("$ROOT", str(ROOT))
    stdcells = Path(os.environ["PDK_ROOT"]) / STDCELLS
    return (f"converter trial deck\n.include {header}\n.include {netlist}\n.include {stdcells}\n"
            f"{fixture}\n{stimulus}\n{parameters}\n.end\n")


def run_attempts(start, setup, stop, attempts=ATTEMPTS, on_retry=None):
    """Run one transient to stop, each attempt in a fresh session, until one runs through.

    start(tolerances, attempt) opens a session, setup(session) sends what comes
    before the transient. Returns the session that ran through, still open.
    """
    for index, tolerances in enumerate(attempts):
        session = start(tolerances, index)
        try:
            session.run(f"option xtrtol={tolerances.trtol}")
            setup(session)
            session.run(f"tran 1n {stop:g} 0 {tolerances.max_step:g} uic")
            return session
        except TimestepError:
            session.close()
            if index + 1 == len(attempts):
                raise
            if on_retry:
                on_retry()
        except BaseException:
            session.close()
            raise
    raise SimulationError("no tolerances to run with")


class Converter:
    """Codes of DC inputs, each from a fresh start out of power-down.

    Every trial starts its own ngspice from the same deck and seed, so a trial
    sees the same mismatch draws and carries nothing over from the trials
    before it. Up to workers trials run at once.
    """

    def __init__(self, folder, header, netlist, supply, workers=1, stimulus=STIMULUS, name="converter_trial",
                 attempts=ATTEMPTS):
        self.folder = Path(folder)
        self.header, self.netlist = header, netlist
        self.supply = supply
        self.stimulus, self.name = stimulus, name
        self.attempts = attempts
        self.slots = threading.BoundedSemaphore(workers)
        self.workers = workers
        self.lock = threading.Lock()
        self.trials = 0
        self.conversions = 0.0
        self.retries = 0

    def deck(self, number, parameters):
        """The trial's own deck, so that a fresh ngspice needs no alterparam and reset."""
        path = self.folder / f"trial{number:04d}.sp"
        path.write_text(converter_deck(self.header, self.netlist, self.stimulus, parameters))
        return path

    def retried(self):
        with self.lock:
            self.retries += 1

    def run(self, setup, stop, read, parameters=""):
        """One transient to stop in fresh sessions, then read(session, number) on the one that ran through."""
        with self.slots:
            with self.lock:
                self.trials += 1
                number = self.trials

            deck = self.deck(number, parameters)

            def start(tolerances, attempt):
                return Session(deck, self.folder / f"trial{number:04d}.{attempt}.log")

            session = run_attempts(start, setup, stop, self.attempts, on_retry=self.retried)
            try:
                return read(session, number)
            finally:
                session.close()

    def trial(self, vd, trim_code, temperature, stop, read):
        """A conversion of vd at trim_code and temperature, run to stop."""
        def setup(session):
            session.run(f"set noaskquit\nset wr_singlescale\nset wr_vecnames\noption temp={temperature:g}")

        # the last definition of a parameter holds throughout the deck
        parameters = f".param vd={vd:.9g} trim_code={int(trim_code)}"
        return self.run(setup, stop, read, parameters)

    def code(self, vd, trim_code, temperature):
        def read(session, number):
            record = self.folder / f"trial{number:04d}.txt"
            bits = " ".join(f"v(CODE{weight})" for weight in range(10))
            session.run(f"wrdata {record} v(DONE) {bits}")
            columns = read_wrdata(record)
            record.unlink()
            return decode_codes(column(columns, "time"), column(columns, "done"),
                                [column(columns, f"code{weight}") for weight in range(10)], self.supply)

        codes = self.trial(vd, trim_code, temperature, FULL_STOP, read)
        if len(codes) != 1:
            raise MeasurementError(f"expected one code at vd={vd}, found {len(codes)}")
        with self.lock:
            self.conversions += 1
        return codes[0][1]

    def msb(self, vd, trim_code, temperature):
        """The first decision alone, read from the comparator when it is stored."""
        def read(session, number):
            return session.value("msb_level", f"meas tran msb_level find v(xdut.outp) at={MSB_READ:g}")

        level = self.trial(vd, trim_code, temperature, MSB_STOP, read)
        if 0.3 * self.supply < level < 0.7 * self.supply:
            raise SimulationError(f"comparator output {level:.3f} V is no decision at vd={vd}")
        with self.lock:
            self.conversions += MSB_STOP / FULL_STOP
        return level > self.supply / 2

    def record(self, stop, vectors, path):
        """The deck's own stimulus run to stop, and vectors written to path."""
        def setup(session):
            session.run("set noaskquit\nset wr_singlescale\nset wr_vecnames")

        def read(session, number):
            session.run(f"wrdata {path} {' '.join(vectors)}")
            return path

        return self.run(setup, stop, read)

    def drawn_capacitors(self):
        """One unit of C8 and C0 as the kit drew them for this sample, in fF.

        dac_weights prints the same two, so the two benches can be shown to
        see the same mismatch draws.
        """
        def read(session, number):
            return session.values(
                "let c8_unit0_ff = @c.xdut.xdac.xc8_0.c1[capacitance] * 1e15\n"
                "let c0_ff = @c.xdut.xdac.xc0_0.c1[capacitance] * 1e15\n"
                "print c8_unit0_ff c0_ff")

        found = self.trial(0.0, 32, 27.0, 2e-9, read)
        if "c8_unit0_ff" not in found or "c0_ff" not in found:
            raise SimulationError("no drawn capacitor values")
        return found["c8_unit0_ff"], found["c0_ff"]

    def concurrently(self, *jobs):
        """Run the jobs side by side and return their results in order.

        Each job makes its own trials, which still wait for a free worker. The
        first error is raised once every job has ended.
        """
        with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
            futures = [pool.submit(job) for job in jobs]
            errors = [future.exception() for future in futures]
        for error in errors:
            if error is not None:
                raise error
        return [future.result() for future in futures]

    def close(self):
        pass
