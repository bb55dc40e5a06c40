import importlib.util
import math
import tomllib
from pathlib import Path

import numpy as np
import pytest

from lift_charge import enob_closed_form as closed
from lift_charge import model
from tests.charge_sharing import convert as reference_convert

REPORT = tomllib.loads((Path(__file__).parent / "fixtures" / "charge_sharing_report.toml").read_text())


def msb_neighbourhood(values, width=12):
    return values[511 - width:511 + width]


# figures of the reference report

def test_binary_carry_cycles():
    figure = REPORT["binary_carry"]
    codes = np.arange(1, 2 ** figure["bits"])
    assert list(closed.cycle_of_code(codes, figure["bits"])) == figure["cycles"]


@pytest.mark.parametrize("bits, alpha, vref, offset, expected", REPORT["max_dnl"]["points"])
def test_max_dnl(bits, alpha, vref, offset, expected):
    assert closed.max_dnl(offset, alpha, bits, vref) == pytest.approx(expected, rel=1e-6)
    assert np.max(np.abs(closed.dnl(offset, alpha, bits, vref))) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("bits, alpha, vref, offset, expected", REPORT["msb_inl"]["points"])
def test_msb_inl(bits, alpha, vref, offset, expected):
    assert closed.msb_inl(offset, alpha, bits, vref) == pytest.approx(expected, rel=1e-6)
    inl = closed.transition_inl(offset, alpha, bits, vref)
    assert inl[2 ** (bits - 1) - 1] == pytest.approx(expected, rel=1e-6)


def test_binary_carry_inl_without_missing_codes():
    bits, alpha, offset = 3, 2.0, 0.02
    step = closed.lsb(alpha, bits)
    ratio = 2 ** bits / (2 * alpha * (2 ** (bits - 1) - 1))
    phi = [(2.0 ** (1 - bits) - 2.0 ** -i) * offset / step * ratio for i in range(bits)]
    expected = [phi[i] for i in REPORT["binary_carry"]["cycles"]]
    assert closed.transition_inl(offset, alpha, bits) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_missing_codes_beside_the_msb(sign):
    figure = REPORT["missing_codes"]
    for height, missing in zip(figure["max_dnl"], figure["missing"]):
        offset = sign * height * 2 * closed.lsb(2.0)
        widths = msb_neighbourhood(closed.dnl(offset, 2.0)) + 1
        assert np.count_nonzero(widths < 1e-9) == missing


@pytest.mark.parametrize("sign", [1, -1])
def test_triangle_sum(sign):
    figure = REPORT["triangle"]
    for height, total in zip(figure["heights"], figure["sums"]):
        inl = closed.transition_inl(sign * height * 2 * closed.lsb(2.0), 2.0)
        triangle = msb_neighbourhood(inl)
        triangle = triangle[np.abs(triangle) > 0.5]
        assert np.all(np.abs(np.diff(triangle)) == pytest.approx(1.0, abs=0.05))
        assert np.sum(triangle ** 2) == pytest.approx(total, abs=0.2 * height)


def test_psi_of_the_binary_carry_inl():
    figure = REPORT["psi"]
    bits = figure["bits"]
    codes = np.arange(1, 2 ** bits)
    pdf = 1 / (math.pi * np.sqrt(codes * (2 ** bits - codes)))
    inl = closed.transition_inl(figure["offset_lsb"] * closed.lsb(2.0, bits), 2.0, bits)
    psi = np.sum(inl ** 2 * pdf) / np.mean(inl ** 2)
    assert psi == pytest.approx(figure["value"], abs=0.03)


@pytest.mark.parametrize("bits, phi, expected", REPORT["report_enob"]["points"])
def test_report_enob(bits, phi, expected):
    alpha = 2.0
    offset = -phi * alpha * closed.lsb(alpha, bits)
    assert closed.report_enob(offset, alpha, bits) == pytest.approx(expected, abs=1e-4)
    assert closed.report_enob(-offset, alpha, bits) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("offset", [2e-3, 5e-3, 10e-3, 16e-3, -10e-3])
def test_loss_agrees_with_eq40(offset):
    # eq. 40 is normalised to full scale, so compare the loss against zero offset
    loss = closed.sine_enob(offset, 2.0) - closed.sine_enob(0.0, 2.0)
    report_loss = closed.report_enob(offset, 2.0) - 10
    assert loss == pytest.approx(report_loss, abs=0.03)


@pytest.mark.parametrize("alpha", [2.0, 3.0])
@pytest.mark.parametrize("offset", [0.0, 4e-3, -9e-3, 16e-3])
def test_within_the_reported_accuracy(alpha, offset):
    centre = (1 + 1 / alpha) * offset
    ours = closed.sine_enob(offset, alpha, centre=centre)
    error = abs(closed.report_enob(offset, alpha) / ours - 1) * 100
    assert error < REPORT["accuracy"]["relative_error_percent"]


# own checks

@pytest.mark.parametrize("offset", [3.5e-3, -7.3e-3, 15.9e-3])
def test_transitions_against_the_search_of_eq2(offset):
    alpha = 2.0
    ramp = np.linspace(-0.53, 0.53, 2 ** 20)
    codes = reference_convert(ramp, offset, alpha)
    assert np.all(np.diff(codes) >= 0)
    first = np.searchsorted(codes, np.arange(1, 1024), side="left")
    found = ramp[first]
    assert closed.transitions(offset, alpha) == pytest.approx(found, abs=ramp[1] - ramp[0])


def test_ideal_quantiser():
    # a full 10-bit quantiser at 95% of full scale
    assert closed.sine_enob(0.0, 2.0) == pytest.approx(10 + math.log2(0.95), abs=0.01)
    assert closed.sine_enob(0.0, 3.0, bits=8) == pytest.approx(8 + math.log2(0.95), abs=0.02)


def test_larger_offset_is_worse():
    assert closed.sine_enob(12e-3, 2.0) < closed.sine_enob(6e-3, 2.0) - 0.3
    assert closed.sine_enob(-6e-3, 2.0) > closed.sine_enob(-12e-3, 2.0) + 0.3
    assert closed.sine_enob(8e-3, 3.0) > closed.sine_enob(8e-3, 2.0) - 0.01


def test_clipped_sine_loses():
    alpha = 3.0
    assert closed.sine_enob(16e-3, alpha) < closed.sine_enob(16e-3, alpha, centre=(1 + 1 / alpha) * 16e-3) - 1


@pytest.mark.parametrize("arguments", [
    dict(offset=1e-3, alpha=0.0),
    dict(offset=1e-3, alpha=-2.0),
    dict(offset=1e-3, alpha=math.nan),
    dict(offset=1e-3, alpha=math.inf),
    dict(offset=math.nan, alpha=2.0),
    dict(offset=-math.inf, alpha=2.0),
    dict(offset=1e-3, alpha=2.0, bits=1),
    dict(offset=1e-3, alpha=2.0, bits=10.0),
    dict(offset=1e-3, alpha=2.0, bits=True),
    dict(offset=1e-3, alpha=2.0, vref=0.0),
    dict(offset=1e-3, alpha=2.0, amplitude=0.0),
    dict(offset=1e-3, alpha=2.0, amplitude=1.2),
    dict(offset=1e-3, alpha=2.0, centre=0.6),
    dict(offset=1e-3, alpha=2.0, centre=math.nan),
])
def test_bad_input_fails(arguments):
    with pytest.raises(ValueError):
        closed.sine_enob(**arguments)


def test_bad_input_fails_in_every_entry():
    for function in (closed.msb_inl, closed.max_dnl, closed.transitions, closed.transition_inl, closed.dnl,
                     closed.report_enob):
        with pytest.raises(ValueError):
            function(1e-3, 0.0)
        with pytest.raises(ValueError):
            function(math.nan, 2.0)
        with pytest.raises(ValueError):
            function(1e-3, 2.0, 1)


# the model's FFT ENOB, ideal blocks without noise, sine centred at eq. 20's offset
# so that it stays inside the range; one clipped case at alpha = 3

MODEL_CASES = [
    (2.0, offset) for offset in (-16e-3, -11e-3, -5e-3, -1.5e-3, 2.5e-3, 7e-3, 12e-3, 16e-3)
] + [
    (3.0, offset) for offset in (-16e-3, -9e-3, -3e-3, 1e-3, 6e-3, 13e-3, 16e-3)
]


@pytest.fixture(scope="module")
def compiled_model(tmp_path_factory):
    with model.Model(tmp_path_factory.mktemp("model")) as compiled:
        yield compiled


def model_enob(compiled, alpha, offset, centre):
    parameters = model.ideal_parameters(alpha=alpha, offset=offset)
    amplitude = closed.SINE_AMPLITUDE * parameters["vref"] / alpha
    points = model.sine_points(parameters, 32, input_offset=centre, amplitude=amplitude)
    return model.enob(compiled.convert(parameters, points, seed=1))


@pytest.mark.parametrize("alpha, offset", MODEL_CASES)
def test_against_the_model(compiled_model, alpha, offset):
    centre = (1 + 1 / alpha) * offset
    simulated = model_enob(compiled_model, alpha, offset, centre)
    assert closed.sine_enob(offset, alpha, centre=centre) == pytest.approx(simulated, abs=0.1)


def test_against_the_model_clipped(compiled_model):
    simulated = model_enob(compiled_model, 3.0, 16e-3, 0.0)
    assert simulated < 8.5
    assert closed.sine_enob(16e-3, 3.0) == pytest.approx(simulated, abs=0.1)


# readers and figures of the datasheet's plot script

def load_plots():
    path = Path(__file__).parent.parent / "doc" / "plots.py"
    spec = importlib.util.spec_from_file_location("datasheet_plots", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


plots = load_plots()
TRIP_CODES = plots.bench_trim_codes()


def write_trip_log(folder, corner, codes=TRIP_CODES, extra=""):
    log = folder / "spec" / "comparator_trip" / corner / "run.log"
    log.parent.mkdir(parents=True)
    lines = ["comparator trip point", "Circuit: comparator_trip"]
    lines += [f"vos_code{code}_mv = {0.6 * code - 19.0:g}" for code in codes]
    log.write_text("\n".join(lines) + "\n" + extra)
    return log


def test_bench_trim_codes():
    assert {0, 31, 32, 63} <= set(TRIP_CODES)
    assert TRIP_CODES == sorted(TRIP_CODES)


def test_deck_without_codes_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.control\necho nothing\n.endc\n")
    with pytest.raises(plots.PlotError):
        plots.bench_trim_codes(deck)
    with pytest.raises(plots.PlotError):
        plots.bench_trim_codes(tmp_path / "absent.sp")


def test_trip_log_read(tmp_path):
    log = write_trip_log(tmp_path, "tt")
    trips = plots.read_trip_log(log, TRIP_CODES)
    assert trips == pytest.approx([0.6 * code - 19.0 for code in TRIP_CODES])


@pytest.mark.parametrize("extra", ["vos_code5_mv = 1.0\n", "vos_code31_mv = 2.0\n"])
def test_trip_log_with_foreign_or_repeated_code_fails(tmp_path, extra):
    log = write_trip_log(tmp_path, "tt", extra=extra)
    with pytest.raises(plots.PlotError):
        plots.read_trip_log(log, TRIP_CODES)


@pytest.mark.parametrize("line", ["vos_code31_mv = nan", "vos_code31_mv =", "vos_code31_mv = 0,4",
                                  "vos_code31_mv: 0.4"])
def test_garbled_trip_log_fails(tmp_path, line):
    log = write_trip_log(tmp_path, "tt", codes=[code for code in TRIP_CODES if code != 31], extra=line + "\n")
    with pytest.raises(plots.PlotError):
        plots.read_trip_log(log, TRIP_CODES)


def test_trip_log_missing_code_fails(tmp_path):
    log = write_trip_log(tmp_path, "tt", codes=TRIP_CODES[:-1])
    with pytest.raises(plots.PlotError):
        plots.read_trip_log(log, TRIP_CODES)


def test_trip_logs_of_three_corners(tmp_path):
    write_trip_log(tmp_path / "a", "tt")
    write_trip_log(tmp_path / "a", "ss_cold")
    write_trip_log(tmp_path / "b", "ff_hot")
    logs = plots.trip_logs([tmp_path / "a", tmp_path / "b"])
    assert list(logs) == ["tt", "ss_cold", "ff_hot"]
    assert logs["ff_hot"].parts[-5] == "b"


def test_trip_logs_missing_or_repeated_corner_fails(tmp_path):
    write_trip_log(tmp_path / "a", "tt")
    write_trip_log(tmp_path / "a", "ss_cold")
    with pytest.raises(plots.PlotError):
        plots.trip_logs([tmp_path / "a"])
    write_trip_log(tmp_path / "b", "ff_hot")
    write_trip_log(tmp_path / "b", "tt")
    with pytest.raises(plots.PlotError):
        plots.trip_logs([tmp_path / "a", tmp_path / "b"])
    with pytest.raises(plots.PlotError):
        plots.trip_logs([tmp_path / "absent"])


@pytest.mark.parametrize("sign", [1, -1])
def test_dnl_inl_of_a_ramp(sign):
    alpha, offset = 2.0, sign * 1.5 * 2 * closed.lsb(2.0)
    ramp = np.arange(-0.53, 0.53, closed.lsb(alpha) / 64)
    dnl, inl = plots.dnl_inl(reference_convert(ramp, offset, alpha))
    assert len(dnl) == 1022 and len(inl) == 1023
    wide, missing = (511, 510) if sign > 0 else (510, 511)
    assert dnl[wide] == pytest.approx(1.5, abs=0.05)
    assert dnl[missing] == pytest.approx(-1.0, abs=0.05)
    assert inl[511] == pytest.approx(-sign * 1.5, abs=0.05)
    assert inl[-1] == pytest.approx(0.0, abs=1e-9)


def test_dnl_inl_of_a_bad_ramp_fails():
    ramp = reference_convert(np.linspace(-0.53, 0.53, 20000), 0.0, 2.0)
    for codes in (ramp[:-3000], ramp[::-1], ramp[:0], np.append(ramp, 1024)):
        with pytest.raises(plots.PlotError):
            plots.dnl_inl(codes)


def test_spectrum_of_a_half_scale_sine():
    record, cycles = 4096, 1001
    codes = np.round(512 + 256 * np.sin(2 * np.pi * cycles * np.arange(record) / record))
    level = plots.spectrum_dbfs(codes)
    assert level[cycles] == pytest.approx(-6.02, abs=0.05)
    assert np.max(np.delete(level, cycles)) < -60
    with pytest.raises(plots.PlotError):
        plots.spectrum_dbfs([])


def test_plot_script_rejects_missing_inputs(tmp_path):
    with pytest.raises(SystemExit):
        plots.main(["--only", "spectrum"])
    with pytest.raises(SystemExit):
        plots.main(["--only", "trim"])
    with pytest.raises(SystemExit):
        plots.main(["--only", "dnl", "--parameters", "x", "--trim", "64"])
    with pytest.raises(plots.PlotError):
        plots.main(["--only", "dnl", "--parameters", str(tmp_path / "absent.parameters"), "--out", str(tmp_path)])
    garbled = tmp_path / "garbled.parameters"
    garbled.write_text("vref 1.0\nvref 1.0\n")
    with pytest.raises(plots.PlotError):
        plots.main(["--only", "dnl", "--parameters", str(garbled), "--out", str(tmp_path)])
    with pytest.raises(plots.PlotError):
        plots.main(["--only", "trim", "--trip-runs", str(tmp_path / "absent"), "--out", str(tmp_path)])
