import importlib.util
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from lift_charge import logic_bench
from lift_charge.model import ideal_parameters, write_parameters

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_flow", ROOT / "flow" / "logic_flow.py")
logic_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_flow)


def case(name):
    return str((CASES / name).relative_to(ROOT))


# flow metrics

@pytest.fixture
def metrics(tmp_path):
    shutil.copytree(CASES / "metrics", tmp_path, dirs_exist_ok=True)
    return tmp_path


def test_flow_figures_known(metrics):
    figures = logic_flow.read_figures(metrics)
    assert figures == {"route_violations": 5, "worst_setup_slack_ns": pytest.approx(11.6318),
                       "worst_hold_slack_ns": pytest.approx(-0.122597)}


def test_flow_route_violations_count_each_kind(metrics):
    path = metrics / "5_2_route.json"
    values = json.loads(path.read_text())
    values["detailedroute__route__drc_errors"] = 0
    path.write_text(json.dumps(values))
    assert logic_flow.read_figures(metrics)["route_violations"] == 2


@pytest.mark.parametrize("file_name, key", [("5_2_route.json", "detailedroute__route__drc_errors"),
                                            ("5_2_route.json", "detailedroute__antenna__violating__nets"),
                                            ("6_report.json", "finish__timing__setup__ws"),
                                            ("6_report.json", "finish__timing__hold__ws")])
def test_flow_missing_metric_fails(metrics, file_name, key):
    path = metrics / file_name
    values = json.loads(path.read_text())
    del values[key]
    path.write_text(json.dumps(values))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_figures(metrics)


@pytest.mark.parametrize("value", ['"11.6"', "null", "NaN", "true"])
def test_flow_metric_not_a_number_fails(metrics, value):
    path = metrics / "6_report.json"
    path.write_text(path.read_text().replace("11.6318", value))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_figures(metrics)


@pytest.mark.parametrize("damage", ["missing", "garbled"])
def test_flow_metrics_file_fails(metrics, damage):
    path = metrics / "6_report.json"
    if damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:40])
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read_figures(metrics)


def test_flow_without_flow_home_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nowhere"))
    with pytest.raises(logic_flow.FlowError):
        logic_flow.run_flow(tmp_path / "orfs")


# bench summaries

def test_summary_known_counts():
    output = "FAIL at 2.0 ns: code 3 for 0.1 V, expected 4\nfailures = 12\nreset_unknown_outputs = 0\n"
    assert logic_bench.summary(output, "failures") == 12
    assert logic_bench.summary(output, "reset_unknown_outputs") == 0


@pytest.mark.parametrize("output", ["logic bench: 25 codes checked\n",
                                    "failures = 1\nfailures = 0\n",
                                    "failures = \n",
                                    "failures = x\n",
                                    "failures = -1\n",
                                    "failures = 2.5\n",
                                    "failures = 3 of 4\n"])
def test_summary_missing_repeated_or_garbled_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.summary(output, "failures")


def test_run_bench_known_count(tmp_path):
    count, output = logic_bench.run_bench(tmp_path, "counts", [case("counts.sv")], "failures")
    assert count == 3
    assert "made-up failure" in output


@pytest.mark.parametrize("name", ["no_summary.sv", "fatal.sv", "error.sv", "does_not_compile.sv", "absent.sv"])
def test_run_bench_fails(tmp_path, name):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(tmp_path, "case", [case(name)], "failures")


def test_run_bench_without_icarus_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(logic_bench.BenchError):
        logic_bench.run_bench(tmp_path, "counts", [case("counts.sv")], "failures")


def test_logic_bench_passes_on_the_logic(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_bench.main() == 0
    printed = capsys.readouterr().out
    assert logic_bench.summary(printed, "failures") == 0
    assert logic_bench.summary(printed, "reset_unknown_outputs") == 0


def test_logic_bench_exits_non_zero_when_a_bench_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "RESET_SOURCES", [case("no_summary.sv")])
    assert logic_bench.main() != 0
    printed = capsys.readouterr().out
    assert "reset_unknown_outputs" not in printed


# the bench and the reset test on logic with a planted bug

def patched_logic(folder, patch):
    (folder / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "sar_logic.sv", folder / "rtl")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / patch)], cwd=folder, check=True)
    return str(folder / "rtl" / "sar_logic.sv")


def run_patched(tmp_path, patch):
    logic = patched_logic(tmp_path, patch)
    parameters = tmp_path / "ideal.parameters"
    write_parameters(ideal_parameters(delay=logic_bench.COMPARATOR_DELAY,
                                      regeneration=logic_bench.COMPARATOR_REGENERATION), parameters)
    sources = [logic if source == "rtl/sar_logic.sv" else source for source in logic_bench.BENCH_SOURCES]
    failures, output = logic_bench.run_bench(tmp_path, "logic_bench", sources, "failures",
                                             [f"+parameters={parameters}"])
    unknown, _ = logic_bench.run_bench(tmp_path, "reset_test", [logic, "benches/logic/reset_test.sv"],
                                       "reset_unknown_outputs")
    messages = [line for line in output.splitlines() if line.startswith("FAIL")]
    assert len(messages) == failures
    return failures, messages, unknown


def test_pol_change_while_connected_is_seen_alone(tmp_path):
    failures, messages, unknown = run_patched(tmp_path, "pol_cleared_early.patch")
    assert failures > 0 and unknown == 0
    assert all("while CONNECT" in message for message in messages)
    assert {message.split("POL[")[1].split("]")[0] for message in messages} >= {"8", "1"}


def test_clock_in_power_down_is_seen(tmp_path):
    failures, messages, unknown = run_patched(tmp_path, "clock_in_power_down.patch")
    assert failures > 0 and unknown == 0
    assert any("in power-down" in message and "CLKC 1" in message for message in messages)


def test_long_done_is_seen(tmp_path):
    failures, messages, _ = run_patched(tmp_path, "done_twice.patch")
    assert any("DONE without a sample" in message for message in messages)
    assert any("not one clock period" in message for message in messages)


def test_code_left_by_reset_is_seen(tmp_path):
    failures, messages, unknown = run_patched(tmp_path, "code_not_reset.patch")
    assert any("in reset" in message for message in messages)
    # Ten CODE bits in five checks of six cases, less the last check of the
    # running clock without PD, which has loaded a code by then.
    assert unknown == 10 * (5 * 6 - 1)
