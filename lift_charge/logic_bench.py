"""The logic's self-checking bench around the model, and its reset test, in Icarus."""

import os
import re
import resource
import subprocess
import sys
import tempfile
from pathlib import Path

from lift_charge.model import SOURCES as MODEL_SOURCES, ideal_parameters, write_parameters

ROOT = Path(__file__).resolve().parent.parent
BENCH_SOURCES = [source for source in MODEL_SOURCES if not source.startswith("benches/")] + [
    "benches/logic/logic_bench.sv"]
RESET_SOURCES = ["rtl/sar_logic.sv", "benches/logic/reset_test.sv"]

# The comparator gets a delay so that COMP moves inside the high half of the
# clock, as on the transistors, rather than on the edge.
COMPARATOR_DELAY = 2e-9
COMPARATOR_REGENERATION = 0.5e-9
SEED = 1


class BenchError(Exception):
    pass


def summary(output, name):
    """The count on the bench's one line 'NAME = N'."""
    lines = [line for line in output.splitlines() if re.match(rf"\s*{re.escape(name)}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"{len(lines)} lines of {name} in the bench output, not one")
    match = re.fullmatch(rf"\s*{re.escape(name)} = (\d+)\s*", lines[0])
    if match is None:
        raise BenchError(f"cannot read {lines[0]!r}")
    return int(match.group(1))


def run_bench(folder, stem, sources, figure, plusargs=()):
    """Compile and run one bench, and return its figure and its output."""
    binary = Path(folder) / f"{stem}.vvp"
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / source) for source in sources],
                                  capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{stem}: cannot start iverilog: {error}") from error
    if compiled.returncode != 0:
        raise BenchError(f"{stem}: iverilog failed\n{compiled.stdout}{compiled.stderr}")

    try:
        result = subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"{stem}: cannot start vvp: {error}") from error
    output = result.stdout + result.stderr
    (Path(folder) / f"{stem}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        raise BenchError(f"{stem}: the simulation failed (status {result.returncode})\n{output}")
    return summary(result.stdout, figure), output


def run(folder):
    folder = Path(folder)
    parameters = folder / "ideal.parameters"
    write_parameters(ideal_parameters(delay=COMPARATOR_DELAY, regeneration=COMPARATOR_REGENERATION), parameters,
                     heading="ideal converter at alpha = 2 with zero offset, for the logic bench")
    benches = [
        ("logic_bench", BENCH_SOURCES, "failures", [f"+parameters={parameters}", f"+seed={SEED}"]),
        ("reset_test", RESET_SOURCES, "reset_unknown_outputs", []),
    ]
    figures, errors = {}, []
    for stem, sources, figure, plusargs in benches:
        try:
            figures[figure], output = run_bench(folder, stem, sources, figure, plusargs)
        except BenchError as error:
            errors.append(str(error))
            continue
        for line in output.splitlines():
            if not line.startswith(figure) and "$finish" not in line:
                print(line, file=sys.stderr)
    return figures, errors


def main():
    if os.environ.get("SIGNOFF_DIR"):
        figures, errors = run(os.environ["SIGNOFF_DIR"])
    else:
        with tempfile.TemporaryDirectory(prefix="lift_charge_logic_") as folder:
            figures, errors = run(folder)

    for name, value in figures.items():
        print(f"{name} = {value}")
    for error in errors:
        print(f"logic_bench: {error}", file=sys.stderr)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic bench CPU time: {usage.ru_utime + usage.ru_stime:.1f} s")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
