# Behavioural model checks on synthetic data

import importlib.util
import os
import pathlib
import subprocess
import sys
import tomllib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
sys.path.insert(0, str(MODEL))

import fanout_model  # noqa: E402
from bench import nodesets, read_macro, sample_errors, sample_vectors  # noqa: E402
from fanout_model import agreement, error_gap, rout_deviation, sigma_ratio  # noqa: E402
from fit import FitError, fit_booster, fit_cascode, fit_mirror, fit_mismatch  # noqa: E402
from spice import (  # noqa: E402
    BenchError, check_log, expand_units, read_figures, read_node_voltages, read_series, read_table,
)

# square-law devices with known terms
BETA = 2e-4
THRESHOLD = 0.45
LAMBDA = 0.08
DRAIN = 0.3
DRAIN_STEP = 0.01
INPUT_CURRENT = 10e-6
CASCODE_BETA = 1e-3
CASCODE_THRESHOLD = 0.7
BODY_SLOPE = 0.15
CASCODE_LAMBDA = 0.3


def square_law(gate, drain):
    return 0.5 * BETA * (gate - THRESHOLD) ** 2 * (1 + LAMBDA * drain)


def cascode_current(gate, source, level):
    overdrive = gate - source - (CASCODE_THRESHOLD + BODY_SLOPE * source)
    return 0.5 * CASCODE_BETA * overdrive ** 2 * (1 + CASCODE_LAMBDA * (level - source))


# mismatch terms with known values
GM_ID = 10.0
A_VT = 3.0
MIRROR_AREA = np.array([800.0, 800, 200, 800, 800])
MIRROR_RESISTANCE = np.array([1e6, 2e6, 1e6, 0.5e6])
BOOSTER_COEFFICIENT = 12.0
BOOSTER_AREA = 8.0


def build_model(module=fanout_model, gains=(1, 1, 1, 1), rout=1e9, level=np.linspace(0.4, 1.6, 61), leakage=0.0,
                gate=0.7, input_leakage=0.0, mirror_resistance=1e6):
    """A model whose regulated resistance and drain leakage are given at each level, made from its own terms.

    With a booster gain of 1 and no body effect, Rout = ro_c (1 + 2 ro_m gm_c) + ro_m sets gm_c.
    """
    outputs = len(gains)
    ones = np.ones((outputs, len(level)))
    ro_c = 1e5
    ro_m = np.broadcast_to(np.asarray(mirror_resistance, dtype=float), (outputs,)).copy()
    gm_c = (np.asarray(rout) - ro_m[:, None] - ro_c) / (2 * ro_c * ro_m[:, None]) * ones
    mirror = module.Mirror(input_current=INPUT_CURRENT, gate=gate, gain=np.asarray(gains, dtype=float),
                           output_resistance=ro_m, input_leakage=input_leakage,
                           efficiency=np.full(outputs + 1, GM_ID))
    cascode = module.Cascode(level=np.asarray(level, dtype=float), gate=ones.copy(), transconductance=gm_c,
                             body=0 * ones, output_resistance=ro_c * ones, drain_leakage=leakage * ones)
    booster = module.Booster(level=np.array([0.5, 1.5]), gain=np.array([1.0, 1.0]), trip=0.25, target=0.25)
    mismatch = module.Mismatch(threshold_coefficient=A_VT, mirror_area=np.full(outputs + 1, 800.0),
                               booster_coefficient=BOOSTER_COEFFICIENT, booster_area=BOOSTER_AREA)
    return module.FanoutModel(mirror=mirror, cascode=cascode, booster=booster, mismatch=mismatch)


def flat_model(gains, rout=1e9, level=np.linspace(0.4, 1.6, 61)):
    """A model with one output resistance for every output."""
    return build_model(gains=gains, rout=rout, level=level)


def mismatch_model(module=fanout_model):
    """A model with unequal mirror areas and unequal ro_m, for known sigma and covariance."""
    model = build_model(module, mirror_resistance=MIRROR_RESISTANCE)
    model.mismatch.mirror_area = MIRROR_AREA.copy()
    return model


def model_copy(tmp_path, name, substitutions):
    """Import a copy of the model with text substituted, each original found exactly once."""
    text = (MODEL / "fanout_model.py").read_text()
    for old, new in substitutions:
        assert text.count(old) == 1, f"{name}: the model no longer reads {old!r}"
        text = text.replace(old, new)
    path = tmp_path / f"fanout_model_{name}.py"
    path.write_text(text)
    spec = importlib.util.spec_from_file_location(f"fanout_model_{name}", path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[spec.name] = module
    spec.loader.exec_module(module)
    return module


# Copies of the model with one term removed or altered
MODEL_FAULTS = {
    "gain_error_dropped": [("        mirror_current = input_current - self.mirror.input_leakage\n"
                            "        scale = self.mirror.gain\n",
                            "        mirror_current = input_current\n"
                            "        scale = np.ones_like(self.mirror.gain)\n")],
    "rout_dropped": [("return (scale * mirror_current)[..., None] + swing + leakage",
                      "return (scale * mirror_current)[..., None] + leakage")],
    "reference_deviation_dropped": [("(1 + devices[..., 1:]) / (1 + devices[..., :1])", "(1 + devices[..., 1:])")],
    "reference_offset_flipped": [("(offsets[..., 1:] - offsets[..., :1])", "(offsets[..., 1:] + offsets[..., :1])")],
}


# Fits with a known answer

def test_mirror_fit_recovers_square_law():
    print("mirror fit on a square-law device", flush=True)
    gate = np.linspace(0.5, 1.2, 141)
    reference = square_law(gate, DRAIN)
    factors = (1.0, 1.01, 0.99, 1.0)
    outputs = np.array([factor * square_law(gate, DRAIN) for factor in factors])
    raised = np.array([factor * square_law(gate, DRAIN + DRAIN_STEP) for factor in factors])
    lowered = np.array([factor * square_law(gate, DRAIN - DRAIN_STEP) for factor in factors])
    mirror = fit_mirror(gate, reference, outputs, raised, lowered, DRAIN_STEP, INPUT_CURRENT, lambda value: 0.0)
    expected_gate = THRESHOLD + np.sqrt(2 * INPUT_CURRENT / (BETA * (1 + LAMBDA * DRAIN)))
    expected_ro = 1 / (0.5 * BETA * (expected_gate - THRESHOLD) ** 2 * LAMBDA)
    expected_gm_id = 2 / (expected_gate - THRESHOLD)
    print(f"  gate {mirror.gate:.5f} V, expected {expected_gate:.5f} V", flush=True)
    print(f"  ro_m {mirror.output_resistance[0]:.4g} ohm, expected {expected_ro:.4g} ohm", flush=True)
    print(f"  gm/ID {mirror.efficiency[0]:.4f} 1/V, expected {expected_gm_id:.4f} 1/V", flush=True)
    assert mirror.gate == pytest.approx(expected_gate, abs=1e-5)
    assert mirror.gain == pytest.approx([1.0, 1.01, 0.99, 1.0], rel=1e-6)
    assert mirror.output_resistance[0] == pytest.approx(expected_ro, rel=0.001)
    assert mirror.efficiency == pytest.approx(np.full(5, expected_gm_id), rel=1e-4)


def test_mirror_fit_takes_leakage_from_input():
    print("mirror fit with 1% of the input current leaking", flush=True)
    gate = np.linspace(0.5, 1.2, 141)
    current = square_law(gate, DRAIN)
    outputs = np.array([current] * 4)
    raised = np.array([square_law(gate, DRAIN + DRAIN_STEP)] * 4)
    lowered = np.array([square_law(gate, DRAIN - DRAIN_STEP)] * 4)
    mirror = fit_mirror(gate, current, outputs, raised, lowered, DRAIN_STEP, INPUT_CURRENT,
                        lambda value: 0.01 * INPUT_CURRENT)
    mirror_current = float(np.interp(mirror.gate, gate, current))
    print(f"  mirror current {mirror_current:.6g} A", flush=True)
    assert mirror_current == pytest.approx(0.99 * INPUT_CURRENT, rel=1e-3)
    assert mirror.input_leakage == pytest.approx(0.01 * INPUT_CURRENT)


def test_mirror_fit_refuses_current_outside_sweep():
    print("mirror fit with the input current out of reach", flush=True)
    gate = np.linspace(0.5, 0.6, 21)
    current = square_law(gate, DRAIN)
    with pytest.raises(FitError):
        fit_mirror(gate, current, np.array([current] * 4), np.array([current * 1.01] * 4),
                   np.array([current * 0.99] * 4), DRAIN_STEP, INPUT_CURRENT, lambda value: 0.0)


def test_cascode_fit_recovers_square_law():
    print("cascode fit on a square-law device with body effect", flush=True)
    level = np.linspace(0.6, 1.6, 51)
    source = 0.3
    gates = 1.25 + np.array([-0.1, -0.05, 0, 0.05, 0.1, 0.2, 0.3])
    grid_gate, grid_level = np.meshgrid(gates, level, indexing="ij")
    channel = cascode_current(grid_gate, source, grid_level)
    body = cascode_current(grid_gate, source + DRAIN_STEP, grid_level)
    drain = channel + 1e-12 * grid_level
    fitted = fit_cascode(level, gates, channel[None], drain[None], body[None], DRAIN_STEP, [INPUT_CURRENT])

    # analytic terms at the gate that carries the target current
    index = 25
    stretch = 1 + CASCODE_LAMBDA * (level[index] - source)
    overdrive = np.sqrt(2 * INPUT_CURRENT / (CASCODE_BETA * stretch))
    gm = CASCODE_BETA * overdrive * stretch
    gds = 0.5 * CASCODE_BETA * overdrive ** 2 * CASCODE_LAMBDA
    print(f"  gm {fitted.transconductance[0, index]:.4g} S, expected {gm:.4g} S", flush=True)
    print(f"  ro {fitted.output_resistance[0, index]:.4g} ohm, expected {1 / gds:.4g} ohm", flush=True)
    print(f"  gmb {fitted.body[0, index]:.4g} S, expected {BODY_SLOPE * gm:.4g} S", flush=True)
    assert fitted.transconductance[0, index] == pytest.approx(gm, rel=0.01)
    assert fitted.output_resistance[0, index] == pytest.approx(1 / gds, rel=0.01)
    assert fitted.body[0, index] == pytest.approx(BODY_SLOPE * gm, rel=0.1)
    assert fitted.drain_leakage[0, index] == pytest.approx(1e-12 * level[index], rel=1e-3)


def test_booster_trip_sign():
    print("booster trip from an output below the gate level", flush=True)
    levels = [1.1, 1.2, 1.3]
    booster = fit_booster([0.31, 0.3, 0.29], [1.0, 1.1, 1.25], levels, [50.0, 100.0, 200.0], 1.2, 0.29)
    print(f"  trip {booster.trip:.4f} V, offset {1000 * booster.offset:.1f} mV", flush=True)
    assert booster.trip == pytest.approx(0.299)
    assert booster.offset == pytest.approx(0.009)
    assert booster.gain_at(1.1) == pytest.approx(100.0)
    assert booster.gain_at(1.175) == pytest.approx(np.sqrt(100.0 * 200.0))
    with pytest.raises(FitError):
        fit_booster([0.3] * 3, [1.1] * 3, levels, [0.5, 100.0, 100.0], 1.2, 0.29)
    with pytest.raises(FitError):
        fit_booster([0.3] * 3, [1.1] * 3, levels, [100.0] * 3, 1.25, 0.29)


def test_mismatch_fit_recovers_coefficients():
    print("mismatch fit on 2000 synthetic units of unequal area and gm/ID", flush=True)
    generator = np.random.default_rng(7)
    area = np.array([800.0, 800, 200, 800, 3200])
    efficiency = np.array([10.0, 10, 14, 10, 8])
    threshold = generator.normal(size=(2000, 5)) * A_VT / 1000 / np.sqrt(area)
    gain = np.array([1.0, 1.001, 0.999, 1.0, 1.0])
    currents = INPUT_CURRENT * gain * np.exp(efficiency * threshold)
    trips = 0.3 + generator.normal(size=2000) * 0.010 / np.sqrt(8.0)
    mismatch = fit_mismatch(currents, gain, area, efficiency, trips, 8.0)
    print(f"  A_VT {mismatch.threshold_coefficient:.3f} mV um, expected {A_VT}; booster "
          f"{mismatch.booster_coefficient:.2f} mV um, expected 10", flush=True)
    assert mismatch.threshold_coefficient == pytest.approx(A_VT, rel=0.03)
    assert mismatch.booster_coefficient == pytest.approx(10.0, rel=0.05)
    assert mismatch.mirror_area == pytest.approx(area)

    # the current coefficient depends on gm/ID, so taking gm/ID too high must read A_VT low
    wrong = fit_mismatch(currents, gain, area, 2 * efficiency, trips, 8.0)
    assert wrong.threshold_coefficient == pytest.approx(A_VT / 2, rel=0.03)


@pytest.mark.parametrize("efficiency", [[10.0, 10, 10, 10], [10.0, 10, 0, 10, 10], [10.0, 10, float("nan"), 10, 10]])
def test_mismatch_fit_refuses_bad_gm_id(efficiency):
    print(f"mismatch fit with gm/ID {efficiency}", flush=True)
    currents = INPUT_CURRENT * np.ones((16, 5))
    with pytest.raises(FitError):
        fit_mismatch(currents, np.ones(5), np.full(5, 800.0), efficiency, np.full(16, 0.3), 8.0)


def test_mirror_sigma_follows_area_and_gm_id():
    print("mirror sigma at another size and another gm/ID", flush=True)
    model = mismatch_model()
    model.mirror.efficiency = np.array([10.0, 10, 10, 20, 10])
    sigma = model.mirror_sigma()
    expected = model.mirror.efficiency * A_VT / 1000 / np.sqrt(MIRROR_AREA)
    print(f"  {', '.join(f'{100 * value:.4f}' for value in sigma)} %", flush=True)
    assert sigma == pytest.approx(expected, rel=1e-12)
    assert sigma[2] == pytest.approx(2 * sigma[1])
    assert sigma[3] == pytest.approx(2 * sigma[1])


# Model equations

def test_output_resistance_formula():
    print("Rout from its terms", flush=True)
    model = flat_model([1, 1, 1, 1], rout=2e9)
    model.booster.gain[:] = 1.0
    model.cascode.transconductance[:] = 1e-4
    model.cascode.body[:] = 2e-5
    rout = model.regulated_resistance()
    expected = 1e5 * (1 + 1e6 * (1e-4 * 2 + 2e-5)) + 1e6
    print(f"  {rout[0, 0]:.4g} ohm, expected {expected:.4g} ohm", flush=True)
    assert rout == pytest.approx(expected, rel=1e-9)

    # gain taken at each output's cascode gate
    model.booster.gain[:] = [99.0, 399.0]
    model.cascode.gate[:] = 1.5
    model.cascode.gate[0, :] = 0.5
    rout = model.regulated_resistance()
    assert rout[0, 0] == pytest.approx(1e5 * (1 + 1e6 * (1e-4 * 100 + 2e-5)) + 1e6)
    assert rout[1, 0] == pytest.approx(1e5 * (1 + 1e6 * (1e-4 * 400 + 2e-5)) + 1e6)
    model.cascode.gate[0, 0] = 1.6
    with pytest.raises(ValueError):
        model.regulated_resistance()


def test_current_follows_output_resistance():
    print("output current against output voltage", flush=True)
    model = flat_model([1, 1, 1, 1], rout=1e9)
    currents = model.currents([0.7, 1.2], INPUT_CURRENT)
    step = currents[:, 1] - currents[:, 0]
    print(f"  {1e9 * step[0]:.4f} nA over 0.5 V", flush=True)
    assert currents[:, 0] == pytest.approx(INPUT_CURRENT, rel=1e-9)
    assert step == pytest.approx(0.5 / (1e9 + 1e6), rel=1e-6)


@pytest.mark.parametrize("gains", [[1.0, 1.002, 0.995, 1.0], [1.0, 0.995, 1.002, 1.0]])
def test_worst_error_of_unequal_outputs(gains):
    print(f"worst error with gains {gains}", flush=True)
    model = flat_model(gains, rout=1e15)
    worst = model.worst_error(np.linspace(0.6, 1.5, 10), INPUT_CURRENT)
    print(f"  {worst:.4f} %", flush=True)
    assert worst == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("order", [1, -1])
def test_agreement_of_unequal_outputs(order):
    print(f"agreement with the worst output at the {'end' if order > 0 else 'start'}", flush=True)
    transistor = np.array([10e-6, 10e-6, 10e-6, 10e-6])
    predicted = np.array([10.001e-6, 9.999e-6, 10.0e-6, 10.03e-6])[::order]
    value = agreement(predicted, transistor)
    print(f"  {value:.4f} %", flush=True)
    assert value == pytest.approx(0.3)
    with pytest.raises(ValueError):
        agreement(predicted[:3], transistor)


def test_pair_sigma_from_coefficients():
    print("pair sigma from the coefficients", flush=True)
    model = flat_model([1, 1, 1, 1])
    model.mismatch.booster_coefficient = 0.0
    expected = 100 * np.sqrt(2) * GM_ID * A_VT / 1000 / np.sqrt(800)
    print(f"  {model.pair_sigma():.4f} %, expected {expected:.4f} %", flush=True)
    assert model.pair_sigma() == pytest.approx(expected)
    devices, offsets = model.draw(20000, seed=3)
    currents = model.currents([0.9], INPUT_CURRENT, (devices, offsets))[:, :, 0]
    spread = 100 * np.std((currents[:, 0] - currents[:, 1]) / INPUT_CURRENT)
    assert spread == pytest.approx(expected, rel=0.03)


# Mismatch with known coefficients

def expected_covariance():
    """Covariance of the output errors against IN from the known terms of mismatch_model."""
    mirror = GM_ID * A_VT / 1000 / np.sqrt(MIRROR_AREA)
    drain = BOOSTER_COEFFICIENT / 1000 / np.sqrt(BOOSTER_AREA) / (MIRROR_RESISTANCE * INPUT_CURRENT)
    covariance = mirror[0] ** 2 + np.outer(drain, drain)
    return covariance + np.diag(mirror[1:] ** 2 + drain ** 2)


def drawn_errors(model, count=200000):
    currents = model.currents([0.9], INPUT_CURRENT, model.draw(count, seed=11))[:, :, 0]
    return currents / INPUT_CURRENT - 1


def check_output_sigma(module):
    model = mismatch_model(module)
    expected = np.sqrt(np.diag(expected_covariance()))
    analytic = model.output_sigma(INPUT_CURRENT)
    drawn = np.std(drawn_errors(model), axis=0)
    print(f"  sigma against IN {', '.join(f'{100 * value:.4f}' for value in analytic)} %, expected "
          f"{', '.join(f'{100 * value:.4f}' for value in expected)} %", flush=True)
    assert analytic == pytest.approx(expected, rel=1e-6)
    assert drawn == pytest.approx(expected, rel=0.01)


def check_output_covariance(module):
    model = mismatch_model(module)
    expected = expected_covariance()
    analytic = model.error_covariance(INPUT_CURRENT)
    drawn = np.cov(drawn_errors(model).T)
    print(f"  covariance of outputs 1 and 2 {analytic[0, 1]:.4g}, drawn {drawn[0, 1]:.4g}, expected "
          f"{expected[0, 1]:.4g}", flush=True)
    assert analytic == pytest.approx(expected, rel=1e-6)
    assert drawn[0, 1] == pytest.approx(expected[0, 1], rel=0.03)
    assert drawn[2, 3] == pytest.approx(expected[2, 3], rel=0.03)


def check_reference_offset(module):
    model = mismatch_model(module)
    devices = np.zeros((3, 5))
    offsets = np.zeros((3, 5))
    offsets[0, 0] = 0.002
    offsets[1, 1] = 0.002
    devices[2, 0] = 0.01
    # at the voltage of IN the output carries no swing from its Rout
    errors = model.currents([model.mirror.gate], INPUT_CURRENT, (devices, offsets))[:, :, 0] / INPUT_CURRENT - 1
    print(f"  booster R 2 mV high: {', '.join(f'{1e6 * value:.1f}' for value in errors[0])} ppm", flush=True)

    # a higher trip of booster R raises MR's drain, so every output falls by x_R / (ro_m I)
    assert errors[0] == pytest.approx(-0.002 / (MIRROR_RESISTANCE * INPUT_CURRENT), rel=1e-9)
    assert errors[1] == pytest.approx([0.002 / (MIRROR_RESISTANCE[0] * INPUT_CURRENT), 0, 0, 0], abs=1e-12)
    assert errors[2] == pytest.approx(np.full(4, 1 / 1.01 - 1), rel=1e-9)


MISMATCH_CHECKS = (check_output_sigma, check_output_covariance, check_reference_offset)


def test_output_sigma_from_known_coefficients():
    print("each output's sigma against IN from known coefficients", flush=True)
    check_output_sigma(fanout_model)


def test_output_covariance_from_known_coefficients():
    print("covariance between outputs, which share MR and booster R", flush=True)
    check_output_covariance(fanout_model)


def test_reference_offset_moves_every_output():
    print("booster R's offset and MR's deviation against every output", flush=True)
    check_reference_offset(fanout_model)


@pytest.mark.parametrize("fault", ["reference_deviation_dropped", "reference_offset_flipped"])
def test_reference_faults_fail_known_answers(tmp_path, fault):
    print(f"model copy with {fault.replace('_', ' ')}", flush=True)
    module = model_copy(tmp_path, fault, MODEL_FAULTS[fault])
    failed = []
    for check in MISMATCH_CHECKS:
        try:
            check(module)
        except AssertionError:
            failed.append(check.__name__)
    print(f"  failed: {', '.join(failed) or 'none'}", flush=True)
    assert failed


# Model against the macro over the output range

# Figures of the model bench at ss_hot on the schematic (signoff sim signoff/fanout.toml model --schematic
# --corner ss_hot): the model's regulated Rout and drain leakage at some of its levels, and the macro's
# errors against IN. The four outputs agree to within 1e-7 there, so one stands for all.
SS_HOT = dict(
    level=[0.56, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.32],
    rout_mohm=[1313, 1635, 2344, 2818, 3167, 3620, 4049, 4454, 4915],
    leakage_pa=[63.14, 63.18, 63.28, 63.38, 63.48, 63.58, 63.68, 63.78, 63.90],
    gate=0.72005,
    input_leakage_pa=323.0,
    input_current=9.99852859e-6,
    levels=[0.6, 0.9, 1.32],
    transistor_ppm=[-31.741, -20.026, -10.185],
)


def error_gap_limit():
    config = tomllib.loads((ROOT / "signoff" / "fanout.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "model_error_gap"]
    assert len(rows) == 1, "signoff/fanout.toml has no single model_error_gap row"
    return rows[0]["max"]


def typed_gap(module, figures):
    level = np.array(figures["level"])
    model = build_model(module, rout=1e6 * np.array(figures["rout_mohm"]), level=level,
                        leakage=1e-12 * np.array(figures["leakage_pa"]), gate=figures["gate"],
                        input_leakage=1e-12 * figures["input_leakage_pa"])
    current = figures["input_current"]
    predicted = model.currents(figures["levels"], current)
    transistor = current * (1 + 1e-6 * np.array([figures["transistor_ppm"]] * 4))
    return error_gap(predicted, transistor, np.full(len(figures["levels"]), current))


def test_error_gap_limit_catches_model_copies(tmp_path):
    limit = error_gap_limit()
    print(f"error gap at ss_hot against the {limit} ppm row", flush=True)
    real = typed_gap(fanout_model, SS_HOT)
    print(f"  model {real:.3f} ppm", flush=True)
    assert real < limit / 2
    for fault in ("gain_error_dropped", "rout_dropped"):
        gap = typed_gap(model_copy(tmp_path, fault, MODEL_FAULTS[fault]), SS_HOT)
        print(f"  copy with {fault.replace('_', ' ')} {gap:.3f} ppm", flush=True)
        assert gap > limit


@pytest.mark.parametrize("order", [1, -1])
def test_error_gap_of_unequal_outputs(order):
    print(f"error gap with the worst output at the {'end' if order > 0 else 'start'}", flush=True)
    input_current = np.array([10e-6, 10e-6, 10.1e-6])
    transistor = np.outer([1.0, 1.0, 1.0, 1.0], input_current) * (1 + 1e-6 * np.array([-3.0, 2.0, 8.0]))
    shift = 1e-6 * np.array([[0.5, -1.0, 0.2], [0.0, 0.3, -0.4], [1.5, 0.0, 0.0], [0.2, 0.2, -4.5]])[::order]
    predicted = transistor + shift * input_current
    value = error_gap(predicted, transistor, input_current)
    print(f"  {value:.3f} ppm", flush=True)
    assert value == pytest.approx(4.5, rel=1e-6)


def test_error_gap_garbled_fails():
    print("error gap with missing or garbled currents", flush=True)
    good = np.full((4, 3), 10e-6)
    input_current = np.full(3, 10e-6)
    assert error_gap(good, good, input_current) == 0
    with pytest.raises(ValueError):
        error_gap(good[:3], good, input_current)
    with pytest.raises(ValueError):
        error_gap(good, good, input_current[:2])
    garbled = good.copy()
    garbled[2, 1] = np.nan
    with pytest.raises(ValueError):
        error_gap(garbled, good, input_current)
    with pytest.raises(ValueError):
        error_gap(good, good, np.array([10e-6, 0, 10e-6]))


@pytest.mark.parametrize("order", [1, -1])
def test_rout_deviation_of_unequal_outputs(order):
    print(f"Rout deviation with the worst output at the {'end' if order > 0 else 'start'}", flush=True)
    transistor = np.array([[5e9, 11e9]] * 4)
    model_rout = (transistor * np.array([[1.02, 0.97], [1.0, 1.05], [0.95, 1.01], [1.0, 0.88]]))[::order]
    value = rout_deviation(model_rout, transistor)
    print(f"  {value:.3f} %", flush=True)
    assert value == pytest.approx(12.0)


def test_rout_deviation_garbled_fails():
    print("Rout deviation with missing or garbled resistances", flush=True)
    good = np.full((4, 2), 5e9)
    with pytest.raises(ValueError):
        rout_deviation(good[:, :1], good)
    with pytest.raises(ValueError):
        rout_deviation(np.empty((0, 2)), np.empty((0, 2)))
    for value in (np.nan, 0.0, -5e9):
        garbled = good.copy()
        garbled[1, 1] = value
        with pytest.raises(ValueError):
            rout_deviation(garbled, good)


def standard_samples(count, outputs, seed=5):
    """Samples of mean 0 and sample sigma exactly 1 for each output."""
    values = np.random.default_rng(seed).normal(size=(count, outputs))
    values -= values.mean(axis=0)
    return values / values.std(axis=0, ddof=1)


@pytest.mark.parametrize("order", [1, -1])
def test_sigma_ratio_picks_least_likely_output(order):
    print(f"sigma ratio with the worst output at the {'end' if order > 0 else 'start'}", flush=True)
    model_sigma = np.full(4, 0.0015)

    # Ratios 0.82 and 1.24: the first is the further out for chi-square with 29 degrees of freedom,
    # though the second is the further from 1 on a log scale.
    ratios = np.array([1.0, 1.24, 0.82, 1.1])[::order]
    errors = standard_samples(30, 4) * model_sigma / ratios
    output, value = sigma_ratio(model_sigma, errors)
    print(f"  output {output + 1}, ratio {value:.4f}", flush=True)
    assert output == (2 if order > 0 else 1)
    assert value == pytest.approx(0.82)

    ratios = np.array([0.75, 1.0, 1.0, 1.5])[::order]
    output, value = sigma_ratio(model_sigma, standard_samples(30, 4) * model_sigma / ratios)
    assert value == pytest.approx(1.5)


def test_sigma_ratio_garbled_fails():
    print("sigma ratio with too few, garbled or unspread samples", flush=True)
    model_sigma = np.full(4, 0.0015)
    good = standard_samples(30, 4) * 0.0015
    assert sigma_ratio(model_sigma, good)[1] == pytest.approx(1.0)
    with pytest.raises(ValueError):
        sigma_ratio(model_sigma, good[:2])
    with pytest.raises(ValueError):
        sigma_ratio(model_sigma[:3], good)
    garbled = good.copy()
    garbled[7, 2] = np.nan
    with pytest.raises(ValueError):
        sigma_ratio(model_sigma, garbled)
    with pytest.raises(ValueError):
        sigma_ratio(np.array([0.0015, 0.0015, 0.0, 0.0015]), good)
    flat = good.copy()
    flat[:, 3] = 0.001
    with pytest.raises(ValueError):
        sigma_ratio(model_sigma, flat)


# Macro bench logs and tables

def macro_log(levels=(0.6, 0.9, 1.5), ends=(0.6, 1.5), rout="5.0e+09"):
    lines = []
    for index, level in enumerate(levels):
        lines += [f"const.level = {level}", "const.input_current = 1.0e-05", "const.input_voltage = 7.2e-01"]
        lines += [f"const.output{k} = {1e-5 * (1 + 1e-6 * (k + index)):.10e}" for k in range(1, 5)]
    for level in ends:
        lines += [f"const.rout_level = {level}"] + [f"const.rout{k} = {rout}" for k in range(1, 5)]
    return "\n".join(lines) + "\n"


def test_macro_log_reads():
    print("macro log at three levels and two ends", flush=True)
    macro = read_macro(macro_log(), (0.6, 0.9, 1.5), (0.6, 1.5))
    assert macro["outputs"].shape == (4, 3)
    assert macro["outputs"][3, 2] == pytest.approx(1e-5 * (1 + 6e-6))
    assert macro["rout"] == pytest.approx(np.full((4, 2), 5e9))


@pytest.mark.parametrize("log", [macro_log(levels=(0.6, 0.9)), macro_log(levels=(0.6, 0.9, 1.4)),
                                 macro_log(ends=(0.6,)), macro_log(rout="nan"), macro_log(rout="******")],
                         ids=["level_missing", "level_moved", "end_missing", "rout_nan", "rout_garbled"])
def test_macro_log_garbled_fails(log):
    print("macro log with a level missing or a figure garbled", flush=True)
    with pytest.raises(BenchError):
        read_macro(log, (0.6, 0.9, 1.5), (0.6, 1.5))


def test_macro_samples_read():
    print("macro samples against their own input currents", flush=True)
    table = {}
    for unit, names in enumerate(sample_vectors(3), start=1):
        table[names[0]] = np.array([10e-6 * unit])
        for k, name in enumerate(names[1:], start=1):
            table[name] = np.array([10e-6 * unit * (1 + 0.001 * k)])
    errors = sample_errors(table, 3)
    assert errors.shape == (3, 4)
    assert errors[2] == pytest.approx([0.001, 0.002, 0.003, 0.004])
    del table["i(vm3_2)"]
    with pytest.raises(BenchError):
        sample_errors(table, 3)
    table["i(vm3_2)"] = np.array([0.0])
    with pytest.raises(BenchError):
        sample_errors(table, 3)


RAW_OP = """Title: one macro
Plotname: Operating Point
Flags: real
No. Variables: 6
No. Points: 1
Variables:
\t0\tv(vdd)\tvoltage
\t1\tv(in_1)\tvoltage
\t2\tv(m.xdut_1.xcore.xarray.x0.msky130_fd_pr__nfet_01v8#body)\tvoltage
\t3\tv(xdut_1.xcore.x1)\tvoltage
\t4\tv(xref_1.bias)\tvoltage
\t5\ti(vm1_1)\tcurrent
Values:
 0\t1.8
\t0.73
\t0.1
\t0.25
\t1.06
\t1e-05
"""


def test_nominal_start_read(tmp_path):
    print("node voltages of one macro, and every unit started at them", flush=True)
    raw = tmp_path / "nominal.raw"
    raw.write_text(RAW_OP)
    voltages = read_node_voltages(raw)
    # an inner node of a device model and a branch current are no nodes to set
    assert voltages == {"vdd": 1.8, "in_1": 0.73, "xdut_1.xcore.x1": 0.25, "xref_1.bias": 1.06}
    lines = nodesets(voltages, 3).splitlines()
    settings = [word for line in lines for word in line.split()[1:]]
    assert all(line.startswith(".nodeset ") for line in lines)
    assert len(settings) == 9 and len(lines) == 2
    assert "v(xdut_3.xcore.x1)=0.25" in settings and "v(in_2)=0.73" in settings and "v(xref_1.bias)=1.06" in settings
    # the supply is shared by every unit and set by its source, so it is left out
    assert not any(setting.startswith("v(vdd") for setting in settings)


def test_nominal_start_refused(tmp_path):
    print("a raw file with a missing value, and a run with no unit node, are refused", flush=True)
    raw = tmp_path / "short.raw"
    raw.write_text(RAW_OP.replace("\t1e-05\n", ""))
    with pytest.raises(BenchError):
        read_node_voltages(raw)
    with pytest.raises(BenchError):
        read_node_voltages(tmp_path / "absent.raw")
    with pytest.raises(BenchError):
        nodesets({"vdd": 1.8, "en": 1.8}, 30)


# Bench logs that must fail

def test_series_unequal_fails():
    print("repeated figures of unequal count", flush=True)
    assert read_series("a = 1\nb = 2\na = 3\nb = 4\n", ["a", "b"])["b"] == pytest.approx([2, 4])
    with pytest.raises(BenchError):
        read_series("a = 1\nb = 2\na = 3\n", ["a", "b"])
    with pytest.raises(BenchError):
        read_series("a = 1\nb = x\n", ["a", "b"])


def test_figure_missing_fails():
    print("log without the figure", flush=True)
    with pytest.raises(BenchError):
        read_figures("input = 1.0\n", ["input", "gain"])


@pytest.mark.parametrize("value", ["nan", "1.2.3", "inf", "******"])
def test_figure_garbled_fails(value):
    print(f"figure printed as {value}", flush=True)
    with pytest.raises(BenchError):
        read_figures(f"gain = {value}\n", ["gain"])


def test_log_with_error_fails():
    print("log with an ngspice error", flush=True)
    with pytest.raises(BenchError):
        check_log("Error: no such vector i(vx1)\nNote: Simulation executed from .control section\n", "deck")
    with pytest.raises(BenchError):
        check_log("Circuit: cut short\n", "deck")


def test_table_missing_or_garbled_fails(tmp_path):
    print("missing and garbled tables", flush=True)
    with pytest.raises(BenchError):
        read_table(tmp_path / "absent.data")
    garbled = tmp_path / "garbled.data"
    garbled.write_text(" v-sweep i(vx1)\n 0.1 2e-6\n 0.2 x\n")
    with pytest.raises(BenchError):
        read_table(garbled)
    short = tmp_path / "short.data"
    short.write_text(" v-sweep i(vx1) i(vx2)\n 0.1 2e-6\n")
    with pytest.raises(BenchError):
        read_table(short)
    good = tmp_path / "good.data"
    good.write_text(" v-sweep i(vx1)\n 0.1 2e-6\n 0.2 3e-6\n")
    assert read_table(good, ["i(vx1)"])["i(vx1)"] == pytest.approx([2e-6, 3e-6])
    with pytest.raises(BenchError):
        read_table(good, ["i(vx2)"])


def test_units_repeat():
    print("unit lines repeated", flush=True)
    body = "head\n* unit begin\nV{unit} a{unit} 0 1\n* unit end\ntail\n"
    assert expand_units(body, 3).count("V") == 3
    assert "V3 a3 0 1" in expand_units(body, 3)


def test_bench_outside_signoff_fails():
    print("model bench with no sign-off setting", flush=True)
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(MODEL / "bench.py")], env=environment, capture_output=True, text=True)
    print(f"  exit {result.returncode}: {result.stderr.strip()}", flush=True)
    assert result.returncode != 0
    assert "agreement_pct" not in result.stdout
