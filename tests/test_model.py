import numpy as np
import pytest

from lift_charge import model as converter_model


@pytest.fixture(scope="module")
def model():
    with converter_model.Model() as compiled:
        yield compiled


def lsb(alpha):
    return 1.0 / (alpha * 511)


def transition(model, parameters, code, guess, span):
    return converter_model.transition(model, parameters, 32, code, guess, span)


# known offsets of both signs, small enough that no code goes missing
CASES = [(2.0, 1.2e-3), (2.0, -1.2e-3), (3.0, 0.8e-3), (3.0, -0.8e-3)]


@pytest.mark.parametrize("alpha, offset", CASES)
def test_msb_dnl_is_offset_over_alpha_lsb(model, alpha, offset):
    parameters = converter_model.ideal_parameters(alpha=alpha, offset=offset)
    vlsb = lsb(alpha)
    eta = 1 + 1 / alpha
    t511 = transition(model, parameters, 511, -vlsb + eta * offset, 2 * vlsb)
    t512 = transition(model, parameters, 512, offset, 2 * vlsb)
    t513 = transition(model, parameters, 513, vlsb + eta * offset, 2 * vlsb)
    expected = offset / (alpha * vlsb)
    assert (t513 - t512) / vlsb - 1 == pytest.approx(expected, abs=0.02)
    assert (t512 - t511) / vlsb - 1 == pytest.approx(-expected, abs=0.02)


@pytest.mark.parametrize("alpha, offset", CASES + [(2.0, 10e-3), (3.0, -10e-3)])
def test_transfer_offset_is_one_plus_one_over_alpha_times_offset(model, alpha, offset):
    parameters = converter_model.ideal_parameters(alpha=alpha, offset=offset)
    vlsb = lsb(alpha)
    eta = 1 + 1 / alpha
    t65 = transition(model, parameters, 65, (65 - 512) * vlsb + eta * offset, 2 * vlsb)
    t959 = transition(model, parameters, 959, (959 - 512) * vlsb + eta * offset, 2 * vlsb)
    assert 0.5 * (t65 + t959) == pytest.approx(eta * offset, abs=0.02 * vlsb)


def test_ideal_codes_and_enob(model):
    parameters = converter_model.ideal_parameters()
    vlsb = lsb(2)
    inputs = [-0.4999, -0.2503, -0.5 * vlsb, 0.5 * vlsb, 0.2503, 0.4999]
    codes = model.convert(parameters, [(32, v) for v in inputs])
    assert list(codes) == [int(np.floor(v / vlsb)) + 512 for v in inputs]
    assert converter_model.sine_enob(parameters, model=model) == pytest.approx(9.93, abs=0.02)


def test_trim_moves_the_offset(model):
    steps = [0.3e-3 * 2 ** b for b in range(6)]
    parameters = converter_model.ideal_parameters(offset=-9.45e-3, trim_steps=steps)
    assert converter_model.comparator_offset(parameters, 0b100000) == pytest.approx(0.15e-3)
    vlsb = lsb(2)
    low, high = model.convert(parameters, [(0, 0.5 * vlsb), (63, 0.5 * vlsb)])
    assert low >= 512 > high


def test_slow_decisions_resolve_at_random(model):
    # Every decision takes longer than half a clock period, so the codes of
    # one input spread out.
    parameters = converter_model.ideal_parameters(delay=200e-9)
    codes = model.convert(parameters, [(32, 0.1)] * 40)
    assert len(set(codes.tolist())) > 10


def test_noise_is_seeded(model):
    parameters = converter_model.ideal_parameters(noise=1e-3)
    points = [(32, 0.0)] * 50
    first = model.convert(parameters, points, seed=3)
    assert model.convert(parameters, points, seed=3).tolist() == first.tolist()
    assert model.convert(parameters, points, seed=4).tolist() != first.tolist()


def test_parameter_file_round_trip(tmp_path):
    parameters = converter_model.ideal_parameters(alpha=3, offset=1e-3)
    path = tmp_path / "parameters.txt"
    converter_model.write_parameters(parameters, path, heading="tt")
    assert converter_model.read_parameters(path) == pytest.approx(parameters)
    assert converter_model.alpha_of(parameters) == pytest.approx(3)


@pytest.mark.parametrize("edit", ["drop", "repeat", "garble"])
def test_bad_parameter_file_fails_in_python(tmp_path, edit):
    path = tmp_path / "parameters.txt"
    converter_model.write_parameters(converter_model.ideal_parameters(), path)
    lines = path.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("comparator_noise")]
    elif edit == "repeat":
        lines.append(lines[-1])
    else:
        lines = [line.replace("dac_charge_3 ", "dac_charge_3 x") for line in lines]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(converter_model.ModelError):
        converter_model.read_parameters(path)


@pytest.mark.parametrize("edit", ["drop", "repeat", "garble", "absent"])
def test_bad_parameter_file_stops_the_model(model, tmp_path, edit):
    # The Icarus model reads the file itself, so it must refuse it too.
    good = tmp_path / "good.txt"
    converter_model.write_parameters(converter_model.ideal_parameters(), good)
    lines = good.read_text().splitlines()
    if edit == "drop":
        lines = [line for line in lines if not line.startswith("comparator_trim_step_4")]
    elif edit == "repeat":
        lines.append("dac_capacitance_8 0.25")
    elif edit == "garble":
        lines = [line.replace("track_cubic 0", "track_cubic zero") for line in lines]
    bad = tmp_path / "bad.txt"
    if edit != "absent":
        bad.write_text("\n".join(lines) + "\n")
    points = tmp_path / "points.txt"
    points.write_text("32 0.1 0\n")
    result = __import__("subprocess").run(
        ["vvp", "-n", str(model.binary), f"+parameters={bad}", f"+points={points}",
         f"+codes={tmp_path / 'codes.txt'}"], capture_output=True, text=True)
    assert result.returncode != 0 or "conversions = " not in result.stdout


def test_bad_points_fail(model):
    with pytest.raises(converter_model.ModelError):
        model.convert(converter_model.ideal_parameters(), [(64, 0.0)])
    with pytest.raises(converter_model.ModelError):
        model.convert(converter_model.ideal_parameters(), [])


def test_rate_must_match_the_parameters():
    with pytest.raises(converter_model.ModelError):
        converter_model.sine_enob(converter_model.ideal_parameters(sample_rate=250e3), rate=500e3)


def test_enob_of_a_known_sine():
    # a 10-bit quantized sine of 95% full scale gives about 9.93 bit
    count, cycles = 4096, 1021
    phase = 2 * np.pi * cycles * np.arange(count) / count
    codes = np.floor(512 + 0.95 * 512 * np.sin(phase))
    assert converter_model.enob(codes, cycles) == pytest.approx(9.93, abs=0.03)
    assert converter_model.enob(np.floor(512 + 0.95 * 256 * np.sin(phase)), cycles) == pytest.approx(8.93, abs=0.03)
    with pytest.raises(converter_model.ModelError):
        converter_model.enob(codes[:4], cycles)
