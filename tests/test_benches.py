# Bench deck checks on ideal stand-ins

import cmath
import math
import pathlib
import re
import shutil
import subprocess

import numpy as np
import pytest

TESTS = pathlib.Path(__file__).resolve().parent
BENCHES = TESTS.parent / "benches"
CASES = TESTS / "cases"

VDD = 1.8
IREF = 10e-6
DIODE_OHM = 50e3
LOAD_OHM = 20e3
CIN = 1e-12
FLOOR = 0.6
TOP = VDD - 0.3
SWEEP = FLOOR + 0.02 * np.arange(round((TOP - FLOOR) / 0.02) + 1)
ROUT_LEVELS = np.linspace(FLOOR, TOP, 9)
BOOSTERS = ("br", "b1", "b2", "b3", "b4")
LOOPS = BOOSTERS + ("in", "rail")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class FigureMissing(Exception):
    pass


# Figure parsing

def read_figure(log, name):
    values = []
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2))
    if not values:
        raise FigureMissing(f"{name} is not in the log")
    try:
        number = float(values[-1])
    except ValueError:
        raise FigureMissing(f"{name} = {values[-1]} is not a number") from None
    if not math.isfinite(number):
        raise FigureMissing(f"{name} = {values[-1]} is not finite")
    return number


class BenchRun:
    def __init__(self, log):
        self.log = log

    def figure(self, name):
        return read_figure(self.log, name)

    def check(self, name, expected, rel=1e-3, tolerance=None):
        value = self.figure(name)
        print(f"  {name} = {value:.6g}, expected {expected:.6g}", flush=True)
        if tolerance is None:
            assert value == pytest.approx(expected, rel=rel), self.log
        else:
            assert abs(value - expected) <= tolerance, self.log
        return value

    def check_missing(self, *names):
        assert re.search(r"error", self.log, re.IGNORECASE), self.log
        for name in names:
            with pytest.raises(FigureMissing):
                value = self.figure(name)
                print(f"  {name} = {value:.6g} printed after a failed run", flush=True)
            print(f"  {name} absent, as it must be", flush=True)


def parameter_header(values):
    return "".join(f".param {name}={value:.12g}\n" for name, value in (values or {}).items())


def run_deck(tmp_path, deck, settings=None, include=None):
    benches = tmp_path / "benches"
    text = (BENCHES / f"{deck}.sp").read_text()

    # place an include after the title line, where signoff places the cell netlists
    if include:
        title, body = text.split("\n", 1)
        text = f"{title}\n.include {include}\n{body}"

    # set the deck's own parameters in its copy
    for name, value in (settings or {}).items():
        text, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value:.12g}", text, flags=re.MULTILINE)
        assert count == 1, f"{deck}.sp has no .param {name}"
    (benches / f"{deck}.sp").write_text(text)
    (benches / ".spiceinit").write_text("set num_threads=1\n")

    # run in batch mode from the bench folder
    result = subprocess.run(
        ["ngspice", "-b", f"{deck}.sp"],
        cwd=benches,
        capture_output=True,
        text=True,
        timeout=120,
    )
    log = result.stdout + result.stderr
    (tmp_path / f"{deck}.log").write_text(log)
    return BenchRun(log)


def run_bench(tmp_path, deck, macro, values=None, label="", fixture="fixture.spice", settings=None):
    print(f"{deck}: {label}", flush=True)
    benches = tmp_path / "benches"
    spice = tmp_path / "spice"
    benches.mkdir()
    spice.mkdir()

    # lay out the stand-ins in place of the macro and fixture
    shutil.copy(CASES / fixture, benches / "fixture.spice")
    (spice / "fanout.spice").write_text(parameter_header(values) + (CASES / macro).read_text())
    return run_deck(tmp_path, deck, settings)


def with_worst(count, worst, typical, position):
    values = [typical] * count
    values[position] = worst
    return values


# Mirror stand-in

def mirror_values(gains, routs):
    values = {"diode_ohm": DIODE_OHM}
    for k, (gain, rout) in enumerate(zip(gains, routs), start=1):
        values[f"gain{k}"] = gain
        values[f"rout{k}"] = rout
    return values


def held_errors(gains, routs, levels):
    gains = np.asarray(gains, dtype=float)[:, None]
    routs = np.asarray(routs, dtype=float)[:, None]
    current = gains * IREF + np.asarray(levels)[None, :] / routs
    return np.abs(current / IREF - 1)


# Transfer

def test_transfer_known_answer(tmp_path):
    gains = (1.002, 0.996, 1.0, 1.001)
    routs = (100e6, 100e6, 1e9, 400e6)
    run = run_bench(tmp_path, "transfer", "mirror.spice", mirror_values(gains, routs), "known answer")

    # worst at the top of the sweep, so a short sweep shows
    errors = held_errors(gains, routs, SWEEP)
    at_0v9 = held_errors(gains, routs, [0.9])
    run.check("error_pct", 100 * errors.max())
    run.check("error_0v9_pct", 100 * at_0v9.max())


@pytest.mark.parametrize("position", range(4), ids=["out1", "out2", "out3", "out4"])
def test_transfer_worst_output(tmp_path, position):
    gains = with_worst(4, 0.997, 1.001, position)
    routs = (1e9,) * 4
    values = mirror_values(gains, routs)
    run = run_bench(tmp_path, "transfer", "mirror.spice", values, f"worst at output {position + 1}")

    # expect the same figure whichever output is worst
    errors = held_errors((0.997, 1.001, 1.001, 1.001), routs, SWEEP)
    at_0v9 = held_errors((0.997, 1.001, 1.001, 1.001), routs, [0.9])
    run.check("error_pct", 100 * errors.max())
    run.check("error_0v9_pct", 100 * at_0v9.max())


# Output impedance

def rout_values(scales, base=0.25e-9, bow=0.5e-9, peak=1.2):
    values = {"base_s": base, "bow_s": bow, "bow_v": peak}
    for k, scale in enumerate(scales, start=1):
        values[f"scale{k}"] = scale
    return values


def least_mohm(scales, base=0.25e-9, bow=0.5e-9, peak=1.2):
    conductance = base + bow * (peak**2 - (ROUT_LEVELS - peak) ** 2)
    impedance = 1 / (np.asarray(scales, dtype=float)[:, None] * conductance[None, :])
    return impedance.min() / 1e6


def test_rout_known_answer(tmp_path):
    scales = (1.0, 1.1, 1.25, 1.05)
    run = run_bench(tmp_path, "rout", "rout.spice", rout_values(scales), "known answer")

    # conductance peaks between two levels, so every level must be stepped
    run.check("min_mohm", least_mohm(scales))


@pytest.mark.parametrize("position", range(4), ids=["out1", "out2", "out3", "out4"])
def test_rout_least_output(tmp_path, position):
    scales = with_worst(4, 1.3, 1.0, position)
    run = run_bench(tmp_path, "rout", "rout.spice", rout_values(scales), f"least at output {position + 1}")
    run.check("min_mohm", least_mohm((1.3, 1.0, 1.0, 1.0)))


def test_rout_open_outputs(tmp_path):
    run = run_bench(tmp_path, "rout", "open.spice", label="every output open")
    run.check_missing("min_mohm")


# Matching

PAIRS = ((1, 2), (1, 3), (1, 4), (2, 3), (2, 4), (3, 4))
MATCH_FIGURES = tuple(f"d{first}{second}_pct" for first, second in PAIRS) + tuple(f"gain{k}_pct" for k in range(1, 5))


@pytest.mark.parametrize(
    "gains",
    [(1.004, 0.998, 1.002, 0.995), (0.995, 1.002, 0.998, 1.004)],
    ids=["in_order", "reversed"],
)
def test_match_known_answer(tmp_path, gains):
    routs = (1e9,) * 4
    values = mirror_values(gains, routs)
    run = run_bench(tmp_path, "match", "mirror.spice", values, f"gains {gains}")

    # keep the sign of the first output of each pair against the second
    currents = [gain * IREF + 0.9 / 1e9 for gain in gains]
    for first, second in PAIRS:
        one, other = currents[first - 1], currents[second - 1]
        run.check(f"d{first}{second}_pct", 100 * (one - other) / (0.5 * (one + other)))

    # compare each output with the reference current
    for k, current in enumerate(currents, start=1):
        run.check(f"gain{k}_pct", 100 * (current / IREF - 1))


# Wake-up

SLOW = 100e-9
FAST = 50e-9
PIN_V = 0.7
PIN_BUMP = 0.4
VS_REST = 1.1


GATE_FINAL = 0.72
GATE_GAP = 0.1
TAU_GATE = 1e-6
SHARE_WINDOW = 0.3e-6


def wakeup_values(taus, overs, rail=(VS_REST, 0.0, 0.0), gate_bump=0.0):
    values = {"gain": 1.0, "bump_fast": FAST, "bump_slow": SLOW, "pin_v": PIN_V, "pin_bump": PIN_BUMP,
              "gate_final": GATE_FINAL, "gate_gap": GATE_GAP, "tau_gate": TAU_GATE, "gate_bump": gate_bump}
    values.update(zip(("vs_rest", "vs_bump", "vs_dip"), rail))
    for k, (tau, over) in enumerate(zip(taus, overs), start=1):
        values[f"tau{k}"] = tau
        values[f"over{k}"] = over
    return values


def wakeup_response(tau, over, time):
    bump = np.exp(-time / SLOW) - np.exp(-time / FAST)

    # take the share of the 1 pF bench capacitor on IN out of the sensed current
    slope = PIN_BUMP * (np.exp(-time / FAST) / FAST - np.exp(-time / SLOW) / SLOW)
    sensed = 1 - CIN * slope / IREF
    return sensed * (1 - np.exp(-time / tau) + over * bump)


def settle_time(tau, over):
    time = np.linspace(0, 10e-6, 400001)
    away = np.abs(wakeup_response(tau, over, time) - 1)
    last = np.nonzero(away >= 0.01)[0][-1]

    # interpolate the last crossing of 1 %
    fraction = (away[last] - 0.01) / (away[last] - away[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def peak_ratio(tau, over):
    time = np.linspace(0, 10e-6, 400001)
    return wakeup_response(tau, over, time).max()


def test_wakeup_known_answer(tmp_path):
    taus = (300e-9, 250e-9, 200e-9, 280e-9)
    overs = (8.0, 0.0, 0.0, 0.0)
    run = run_bench(tmp_path, "wakeup", "wakeup.spice", wakeup_values(taus, overs), "known answer")

    # expect the last 1 % crossing of the slowest output, which overshoots first
    run.check("time_us", 1e6 * 300e-9 * math.log(100), rel=0.01)
    run.check("time_us", 1e6 * max(settle_time(tau, over) for tau, over in zip(taus, overs)), rel=0.002)
    run.check("peak_out_ua", 1e6 * IREF * peak_ratio(taus[0], overs[0]), rel=0.005)

    # place the pin peak 69 ns after the edge, inside the window that opens at 1.05 us
    run.check("peak_in_v", PIN_V + 0.25 * PIN_BUMP, rel=0.002)


def aid_margin(gate_bump):
    time = np.linspace(0, SHARE_WINDOW, 30001)
    gate = GATE_FINAL - GATE_GAP * np.exp(-time / TAU_GATE) + gate_bump * (np.exp(-time / SLOW) - np.exp(-time / FAST))
    return GATE_FINAL - gate.max()


@pytest.mark.parametrize("gate_bump", [0.0, 0.6], ids=["below_final", "above_final"])
def test_wakeup_aid_margin(tmp_path, gate_bump):
    values = wakeup_values((250e-9,) * 4, (0.0,) * 4, gate_bump=gate_bump)
    run = run_bench(tmp_path, "wakeup", "wakeup.spice", values, f"gate bump {gate_bump} V")

    # the gate peaks at the window's end when it only rises, and past its final value with the bump
    if gate_bump == 0.0:
        run.check("aid_margin_mv", 1e3 * GATE_GAP * math.exp(-SHARE_WINDOW / TAU_GATE), rel=0.005)
    run.check("aid_margin_mv", 1e3 * aid_margin(gate_bump), tolerance=0.5)


@pytest.mark.parametrize("position", range(4), ids=["out1", "out2", "out3", "out4"])
def test_wakeup_latest_output(tmp_path, position):
    taus = with_worst(4, 400e-9, 250e-9, position)
    values = wakeup_values(taus, (0.0,) * 4)
    run = run_bench(tmp_path, "wakeup", "wakeup.spice", values, f"slowest at output {position + 1}")
    run.check("time_us", 1e6 * 400e-9 * math.log(100), rel=0.005)


@pytest.mark.parametrize(
    "position",
    [pytest.param(0, id="out1"), pytest.param(3, id="out4")],
)
def test_wakeup_peak_output(tmp_path, position):
    overs = with_worst(4, 8.0, 2.0, position)
    values = wakeup_values((250e-9,) * 4, overs)
    run = run_bench(tmp_path, "wakeup", "wakeup.spice", values, f"largest overshoot at output {position + 1}")
    run.check("peak_out_ua", 1e6 * IREF * peak_ratio(250e-9, 8.0), rel=0.005)


def rail_extremes(rest, bump, dip, tau):
    time = np.linspace(0, 10e-6, 400001)
    settled = 1 - np.exp(-time / tau)
    rail = rest + bump * (np.exp(-time / SLOW) - np.exp(-time / FAST)) - 4 * dip * settled * (1 - settled)

    # the rail rests at its power-down value before the edge
    return min(rail.min(), rest), max(rail.max(), rest)


@pytest.mark.parametrize(
    "rail",
    [pytest.param((1.75, 0.8, 0.05), id="over_vdd"), pytest.param((0.3, 0.2, 0.45), id="below_vss")],
)
def test_wakeup_rail_extremes(tmp_path, rail):
    taus = (300e-9, 250e-9, 200e-9, 280e-9)
    values = wakeup_values(taus, (0.0,) * 4, rail)
    run = run_bench(tmp_path, "wakeup", "wakeup.spice", values, f"rail rest {rail[0]} V")

    # take the rail against the 1.8 V supply, so a swapped sign shows
    least, most = rail_extremes(*rail, taus[0])
    run.check("vs_min_mv", 1e3 * least, tolerance=1.0)
    run.check("vs_over_vdd_mv", 1e3 * (most - VDD), tolerance=1.0)


@pytest.mark.parametrize("rest", [0.9, 1.85], ids=["below_vdd", "above_vdd"])
def test_glitch_known_answer(tmp_path, rest):
    tau = 300e-9
    values = wakeup_values((tau,) * 4, (0.0,) * 4, (rest, 0.0, 0.25))
    values["gain"] = 1.002
    run = run_bench(tmp_path, "glitch", "wakeup.spice", values, f"rail rest {rest} V")

    # output 1's settling state sags through the 5.1 ns pulse, which pulls the rail down by its dip
    settled = np.exp(-5.1e-9 / tau)
    run.check("vs_min_mv", 1e3 * (rest - 4 * 0.25 * settled * (1 - settled)), tolerance=1.0)
    run.check("vs_over_vdd_mv", 1e3 * (rest - VDD), tolerance=1.0)
    run.check("error_pct", 0.2, rel=0.01)


def test_wakeup_enable_stuck_low(tmp_path):
    values = wakeup_values((250e-9,) * 4, (0.0,) * 4)
    fixture = "fixture_en_low.spice"
    run = run_bench(tmp_path, "wakeup", "wakeup.spice", values, "EN never rises", fixture=fixture)
    run.check_missing("time_us", "aid_margin_mv")


# Loop gains

def loop_values(poles, gains=None, routs=None, rloads=None):
    values = {}
    for name in LOOPS:
        first, second = poles[name]
        values[f"gain_{name}"] = (gains or {}).get(name, 125.0)
        values[f"tau1_{name}"] = 1 / (2 * math.pi * first)
        values[f"tau2_{name}"] = 1 / (2 * math.pi * second)
        values[f"rout_{name}"] = (routs or {}).get(name, 5e3)
        values[f"rload_{name}"] = (rloads or {}).get(name, 20e3)
    return values


def loop_gain(frequency, gain, rout, rload, first, second, driver_cap):
    s = 2j * math.pi * frequency
    amplifier = gain / ((1 + s / (2 * math.pi * first)) * (1 + s / (2 * math.pi * second)))

    # reduce the driver and any bench capacitance on its port to a Thevenin source
    shunt = 1 + s * rout * driver_cap
    return amplifier / shunt * rload / (rload + rout / shunt)


def phase_margin(gain, rout, rload, first, second, driver_cap=0.0):
    low, high = 1.0, 1e10

    # bisect |T| = 1 on a log scale
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop_gain(middle, gain, rout, rload, first, second, driver_cap)) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(cmath.phase(loop_gain(low, gain, rout, rload, first, second, driver_cap)))


def margins(values):
    return {
        name: phase_margin(
            values[f"gain_{name}"],
            values[f"rout_{name}"],
            values[f"rload_{name}"],
            1 / (2 * math.pi * values[f"tau1_{name}"]),
            1 / (2 * math.pi * values[f"tau2_{name}"]),
            # the input loop's driver port also carries the bench's 1 pF on IN
            CIN if name == "in" else 0.0,
        )
        for name in LOOPS
    }


def test_loop_known_answer(tmp_path):
    poles = {
        "br": (10e3, 4e6),
        "b1": (10e3, 6e6),
        "b2": (10e3, 2.5e6),
        "b3": (10e3, 5e6),
        "b4": (20e3, 8e6),
        "in": (10e3, 3e6),
        "rail": (5e3, 7e6),
    }

    # load the input and rail loops harder, so Tv or Ti alone would be off
    values = loop_values(
        poles,
        gains={"in": 200.0, "rail": 300.0},
        routs={"in": 10e3, "rail": 40e3},
        rloads={"in": 10e3, "rail": 10e3},
    )
    expected = margins(values)
    run = run_bench(tmp_path, "loop", "loop.spice", values, "known answer")
    run.check("booster_pm_deg", min(expected[name] for name in BOOSTERS), tolerance=1.0)
    run.check("input_pm_deg", expected["in"], tolerance=1.0)
    run.check("rail_pm_deg", expected["rail"], tolerance=1.0)


@pytest.mark.parametrize("worst", BOOSTERS)
def test_loop_worst_booster(tmp_path, worst):
    poles = {name: (10e3, 6e6) for name in LOOPS}
    poles[worst] = (10e3, 2e6)
    values = loop_values(poles)
    run = run_bench(tmp_path, "loop", "loop.spice", values, f"worst booster loop {worst}")

    # expect the same margin whichever booster loop is worst
    expected = phase_margin(125.0, 5e3, 20e3, 10e3, 2e6)
    assert expected < phase_margin(125.0, 5e3, 20e3, 10e3, 6e6) - 10
    run.check("booster_pm_deg", expected, tolerance=1.0)


def test_loop_booster_without_gain(tmp_path):
    values = loop_values({name: (10e3, 6e6) for name in LOOPS}, gains={"b3": 0.0})
    run = run_bench(tmp_path, "loop", "loop.spice", values, "booster 3 amplifier missing")
    run.check_missing("booster_pm_deg")


# Supply current

def test_supply_known_answer(tmp_path):
    values = {"iq": 25e-6, "leak_vdd": 3e-9, "leak_in": 2e-9}
    run = run_bench(tmp_path, "supply", "supply.spice", values, "known answer")
    run.check("iq_ua", 25.0)
    run.check("ipd_na", 5.0)


# Stuck outputs

def stuck_values(gains, routs):
    return mirror_values((1.2, 1.2) + tuple(gains), (1e9, 1e9) + tuple(routs))


def test_stuck_known_answer(tmp_path):
    gains = (1.003, 0.999)
    routs = (500e6, 1e9)
    run = run_bench(tmp_path, "stuck", "mirror_rail_pin.spice", stuck_values(gains, routs), "known answer")
    run.check("error_pct", 100 * held_errors(gains, routs, SWEEP).max())


@pytest.mark.parametrize("position", [0, 1], ids=["out3", "out4"])
def test_stuck_worst_output(tmp_path, position):
    gains = with_worst(2, 0.996, 1.001, position)
    routs = (1e9, 1e9)
    values = stuck_values(gains, routs)
    run = run_bench(tmp_path, "stuck", "mirror_rail_pin.spice", values, f"worst at output {position + 3}")
    run.check("error_pct", 100 * held_errors((0.996, 1.001), routs, SWEEP).max())


def test_stuck_without_rail(tmp_path):
    values = stuck_values((1.003, 0.999), (500e6, 1e9))
    run = run_bench(tmp_path, "stuck", "mirror_no_rail.spice", values, "core without the probed rail node")
    run.check_missing("error_pct")


# Supply ramp

def ramp_errors(gains, routs):
    gains = np.asarray(gains, dtype=float)
    routs = np.asarray(routs, dtype=float)

    # solve each output against its load resistor from VDD
    current = (gains * IREF + VDD / routs) / (1 + LOAD_OHM / routs)
    return np.abs(current / IREF - 1)


def test_ramp_known_answer(tmp_path):
    gains = (1.003, 0.998, 1.0, 1.001)
    routs = (1e9, 1e9, 200e6, 1e9)
    run = run_bench(tmp_path, "ramp", "mirror.spice", mirror_values(gains, routs), "known answer")
    run.check("error_pct", 100 * ramp_errors(gains, routs).max())


@pytest.mark.parametrize("position", range(4), ids=["out1", "out2", "out3", "out4"])
def test_ramp_worst_output(tmp_path, position):
    gains = with_worst(4, 0.996, 1.001, position)
    routs = (1e9,) * 4
    values = mirror_values(gains, routs)
    run = run_bench(tmp_path, "ramp", "mirror.spice", values, f"worst at output {position + 1}")
    run.check("error_pct", 100 * ramp_errors((0.996, 1.001, 1.001, 1.001), routs).max())


# Edges of operation

EN_RISE = 1e-6 + 0.05e-9
EN_FALL = 11e-6 + 0.05e-9
RAMP_EDGE = 10e-9
STEP = 2e-9
SLACK = 0.1e-9
SPIKE_OUTSIDE = 30e-6


def edge_values(taus=(200e-9,) * 4, gains=(1.0,) * 4, early=(0.0,) * 4, late=(0.0,) * 4,
                levels=(0.3,) * 5, pumps=(0.0,) * 5, times=(5e-6, 6e-6, 7e-6), pin_v=PIN_V):
    values = {"pin_v": pin_v, "vs_rest": VS_REST}
    values.update(zip(("early_at", "late_at", "pump_at"), times))
    for k in range(4):
        values[f"tau{k + 1}"] = taus[k]
        values[f"gain{k + 1}"] = gains[k]
        values[f"early{k + 1}"] = early[k]
        values[f"late{k + 1}"] = late[k]
    for suffix, level, pump in zip(("_r", "1", "2", "3", "4"), levels, pumps):
        values[f"level{suffix}"] = level
        values[f"pump{suffix}"] = pump
    return values


def check_last_sample(run, name, expected):
    # allow one 2 ns step early, because the deck reports the last sample outside the band
    value = run.figure(name)
    print(f"  {name} = {value:.6g}, expected {1e6 * (expected - STEP):.6g} to {1e6 * expected:.6g}", flush=True)
    assert 1e6 * (expected - STEP - SLACK) <= value <= 1e6 * (expected + SLACK), run.log


def pulse_recovery(tau, pulse=5e-9):
    # EN is low from 0.05 ns after 11 us to 0.15 ns after the pulse's nominal end
    held = -math.expm1(-(EN_FALL - EN_RISE) / tau)
    sag = 1 - held * math.exp(-(pulse + 0.1e-9) / tau)
    if sag < 0.01:
        return 0.0
    return 0.15e-9 + tau * math.log(sag / 0.01)


def start_time(tau):
    # an RC lag behind the reference's 10 ns ramp
    return tau * math.log(100 * tau / RAMP_EDGE * math.expm1(RAMP_EDGE / tau))


GLITCH_TAUS = (150e-9, 400e-9, 60e-9, 1000e-9)


@pytest.mark.parametrize(
    "taus, pulse",
    [
        pytest.param(GLITCH_TAUS, 5e-9, id="worst_first"),
        pytest.param(GLITCH_TAUS[::-1], 5e-9, id="worst_last"),
        pytest.param(GLITCH_TAUS, 20e-9, id="pulse_20ns"),
    ],
)
def test_glitch_recovery(tmp_path, taus, pulse):
    values = edge_values(taus, times=(3e-6, 4e-6, 5e-6))
    label = f"taus {taus}, pulse {pulse:g}"
    run = run_bench(tmp_path, "glitch", "edges.spice", values, label, settings={"pulse": pulse})

    # expect the output whose sag lasts longest against its own time constant
    check_last_sample(run, "recovery_us", max(pulse_recovery(tau, pulse) for tau in taus))


def test_glitch_recovery_within_band(tmp_path):
    values = edge_values((1000e-9,) * 4, times=(3e-6, 4e-6, 5e-6))
    run = run_bench(tmp_path, "glitch", "edges.spice", values, "no output leaves the band")

    # a 5.1 ns sag of a 1 us lag stays inside 1 %
    assert pulse_recovery(1000e-9) == 0.0
    run.check("recovery_us", 0.0, tolerance=1e-9)


@pytest.mark.parametrize(
    "gains",
    [(1.004, 0.998, 1.001, 0.9995), (0.9995, 1.001, 0.998, 1.004)],
    ids=["worst_first", "worst_last"],
)
def test_glitch_error(tmp_path, gains):
    # hold IN 50 mV below VDD, so that the fixture gives 10 uA times tanh(1) and not 10 uA
    values = edge_values(gains=gains, times=(3e-6, 4e-6, 5e-6), pin_v=VDD - 0.05)
    run = run_bench(tmp_path, "glitch", "edges.spice", values, f"gains {gains}")
    run.check("error_pct", 100 * max(abs(gain - 1) for gain in gains))


@pytest.mark.parametrize(
    "late",
    [(8e-6, 3e-6, 1e-6, 0.5e-6), (0.5e-6, 1e-6, 3e-6, 8e-6)],
    ids=["largest_first", "largest_last"],
)
def test_glitch_peak(tmp_path, late):
    tau = 300e-9
    spike_at = 11.003e-6
    values = edge_values((tau,) * 4, early=(SPIKE_OUTSIDE,) * 4, late=late, times=(10.99e-6, spike_at, 5e-6))
    run = run_bench(tmp_path, "glitch", "edges.spice", values, f"spikes {late} inside the pulse")

    # count the spike inside the pulse, on outputs that have sagged since EN fell, and not the one before it
    held = -math.expm1(-(EN_FALL - EN_RISE) / tau) * math.exp(-(spike_at - EN_FALL) / tau)
    run.check("peak_out_ua", 1e6 * (IREF * held + max(late)))


LATEREF_TAUS = (300e-9, 200e-9, 400e-9, 250e-9)

# start the stand-in's reference after its early spike and pump
LATEREF_START = {"ref_start": 20e-6}


@pytest.mark.parametrize(
    "taus, ref_start",
    [
        pytest.param(LATEREF_TAUS, 20e-6, id="slowest_third"),
        pytest.param(LATEREF_TAUS[::-1], 20e-6, id="slowest_second"),
        pytest.param((400e-9, 200e-9, 250e-9, 300e-9), 5e-6, id="start_5us"),
    ],
)
def test_lateref_time(tmp_path, taus, ref_start):
    values = edge_values(taus, times=(2e-6, 3e-6, 4e-6))
    label = f"taus {taus}, start {ref_start:g}"
    run = run_bench(tmp_path, "lateref", "edges.spice", values, label, settings={"ref_start": ref_start})
    check_last_sample(run, "time_us", start_time(max(taus)))


@pytest.mark.parametrize(
    "gains, late",
    [
        ((1.002, 0.999, 1.0, 1.001), (6e-6, 2e-6, 1e-6, 4e-6)),
        ((1.001, 1.0, 0.999, 1.002), (4e-6, 1e-6, 2e-6, 6e-6)),
    ],
    ids=["largest_first", "largest_last"],
)
def test_lateref_peak(tmp_path, gains, late):
    # leave out the larger spike while EN is high and the reference is still off
    values = edge_values(gains=gains, early=(SPIKE_OUTSIDE,) * 4, late=late, times=(10e-6, 25e-6, 4e-6))
    run = run_bench(tmp_path, "lateref", "edges.spice", values, f"spikes {late} after the start", settings=LATEREF_START)
    run.check("peak_out_ua", 1e6 * max(gain * IREF + spike for gain, spike in zip(gains, late)))


@pytest.mark.parametrize("position", range(5), ids=["xr", "x1", "x2", "x3", "x4"])
def test_lateref_drain_over_vdd(tmp_path, position):
    levels = (1.0, 0.95, 1.05, 0.9, 1.0)
    pumps = with_worst(5, 1.1, 0.5, position)
    # pump the drains long before the reference starts, where only a measure over the whole run sees it
    values = edge_values(levels=levels, pumps=pumps, times=(2e-6, 3e-6, 0.5e-6))
    run = run_bench(tmp_path, "lateref", "edges.spice", values, f"pump largest at drain {position}", settings=LATEREF_START)
    peak = max(level + pump for level, pump in zip(levels, pumps))
    run.check("x_over_vdd_mv", 1e3 * (peak - VDD))


def test_lateref_drain_below_vdd(tmp_path):
    levels = (0.3,) * 5
    pumps = (0.2, 0.5, 0.9, 0.4, 0.1)
    values = edge_values(levels=levels, pumps=pumps, times=(2e-6, 3e-6, 23e-6))
    run = run_bench(tmp_path, "lateref", "edges.spice", values, "every drain below VDD", settings=LATEREF_START)
    run.check("x_over_vdd_mv", 1e3 * (0.3 + 0.9 - VDD))


@pytest.mark.parametrize(
    "taus, loss",
    [
        pytest.param(LATEREF_TAUS, 10e-6, id="slowest_third"),
        pytest.param(LATEREF_TAUS[::-1], 10e-6, id="slowest_second"),
        pytest.param((400e-9, 200e-9, 250e-9, 300e-9), 4e-6, id="loss_4us"),
    ],
)
def test_refloss_time(tmp_path, taus, loss):
    values = edge_values(taus, times=(2e-6, 3e-6, 4e-6))
    label = f"taus {taus}, loss {loss:g}"
    run = run_bench(tmp_path, "refloss", "edges.spice", values, label, settings={"loss": loss})

    # count from the restart, by which every output has decayed to nothing
    check_last_sample(run, "time_us", start_time(max(taus)))


@pytest.mark.parametrize(
    "late",
    [(25e-6, 15e-6, 12e-6, 11e-6), (11e-6, 12e-6, 15e-6, 25e-6)],
    ids=["largest_first", "largest_last"],
)
def test_refloss_peak(tmp_path, late):
    # count a spike while the outputs carry nothing else, and leave out the larger one before the stop
    values = edge_values(early=(2 * SPIKE_OUTSIDE,) * 4, late=late, times=(11e-6, 17e-6, 4e-6))
    run = run_bench(tmp_path, "refloss", "edges.spice", values, f"spikes {late} while the reference is off")
    run.check("peak_out_ua", 1e6 * max(late))


@pytest.mark.parametrize(
    "pumps",
    [(0.2, 0.9, 0.5, 0.4, 0.1), (0.1, 0.4, 0.5, 0.9, 0.2)],
    ids=["largest_x1", "largest_x3"],
)
def test_refloss_drain_over_vdd(tmp_path, pumps):
    levels = (1.2,) * 5
    values = edge_values(levels=levels, pumps=pumps, times=(2e-6, 3e-6, 17e-6))
    run = run_bench(tmp_path, "refloss", "edges.spice", values, f"pumps {pumps} while the reference is off")
    run.check("x_over_vdd_mv", 1e3 * (1.2 + 0.9 - VDD))


@pytest.mark.parametrize(
    "early, late, ramp",
    [
        pytest.param((9e-6, 2e-6, 1e-6, 3e-6), (4e-6, 1e-6, 2e-6, 1e-6), 10e-6, id="early_largest_out1"),
        pytest.param((1e-6, 2e-6, 1e-6, 4e-6), (3e-6, 2e-6, 1e-6, 9e-6), 20e-6, id="late_largest_out4"),
    ],
)
def test_ramp_peak(tmp_path, early, late, ramp):
    gains = (1.001, 0.999, 1.002, 1.0)
    # hold IN at 0.1 V, so that the reference is whole by 5 us on either ramp
    values = edge_values(gains=gains, early=early, late=late, times=(5e-6, 25e-6, 2e-6), pin_v=0.1)
    label = f"spikes during and after a {ramp:g} ramp"
    run = run_bench(tmp_path, "ramp", "edges.spice", values, label, settings={"ramp": ramp})
    run.check("peak_out_ua", 1e6 * max(gain * IREF + max(one, other) for gain, one, other in zip(gains, early, late)))


@pytest.mark.parametrize("position", range(5), ids=["xr", "x1", "x2", "x3", "x4"])
def test_ramp_drain_over_vdd(tmp_path, position):
    levels = (0.1,) * 5
    pumps = with_worst(5, 1.95, 0.5, position)
    # pump the drains 5 us after a 10 us ramp has ended, with VDD at its final value
    values = edge_values(levels=levels, pumps=pumps, times=(2e-6, 3e-6, 15e-6), pin_v=0.1)
    run = run_bench(tmp_path, "ramp", "edges.spice", values, f"pump largest at drain {position}", settings={"ramp": 10e-6})
    run.check("x_over_vdd_mv", 1e3 * (0.1 + 1.95 - VDD))


def test_ramp_drain_during_ramp(tmp_path):
    levels = (0.1,) * 5
    pumps = (0.2, 0.3, 1.0, 0.4, 0.1)
    # halfway up a 10 us ramp VDD is half its final value, so the pump stands 0.2 V above it
    values = edge_values(levels=levels, pumps=pumps, times=(2e-6, 3e-6, 5e-6), pin_v=0.1)
    run = run_bench(tmp_path, "ramp", "edges.spice", values, "pump halfway up the ramp", settings={"ramp": 10e-6})
    run.check("x_over_vdd_mv", 1e3 * (0.1 + 1.0 - VDD / 2))


def test_ramp_drain_before_vdd_counts(tmp_path):
    levels = (0.1,) * 5
    pumps = (0.5, 0.0, 0.0, 0.0, 0.0)
    # a pump while VDD is still below 0.2 V is left out, so the drains' level against the final VDD remains
    values = edge_values(levels=levels, pumps=pumps, times=(2e-6, 3e-6, 0.5e-6), pin_v=0.1)
    run = run_bench(tmp_path, "ramp", "edges.spice", values, "pump before VDD reaches 0.2 V", settings={"ramp": 10e-6})
    # the first point counted lies within one step of 0.2 V: a 5 ns step on a 1.8 V, 10 us ramp is 0.9 mV
    run.check("x_over_vdd_mv", 1e3 * (0.1 - 0.2), tolerance=2.0)


@pytest.mark.parametrize("deck, name", [("glitch", "recovery_us"), ("lateref", "time_us"), ("refloss", "time_us")])
def test_edges_enable_stuck_low(tmp_path, deck, name):
    values = edge_values(times=(2e-6, 3e-6, 4e-6))
    run = run_bench(tmp_path, deck, "edges.spice", values, "EN never rises", fixture="fixture_en_low.spice")
    run.check_missing(name)


@pytest.mark.parametrize("deck", ["lateref", "refloss", "ramp"])
def test_edges_reference_drain_missing(tmp_path, deck):
    values = mirror_values((1.0,) * 4, (1e9,) * 4)
    run = run_bench(tmp_path, deck, "mirror.spice", values, "core without XR")
    run.check_missing("x_over_vdd_mv")


# Length-of-diffusion stress

LAYOUT_SCRIPT = TESTS.parent / "layout" / "fanout_array.tcl"
FINGER_PORTS = ["vss", "vgn", "xr", "x1", "x2", "x3", "x4"]


def run_stress(tmp_path, case, values=None, label=""):
    print(f"stress: {label}", flush=True)
    benches = tmp_path / "benches"
    layout = tmp_path / "build" / "layout"
    benches.mkdir()
    layout.mkdir(parents=True)

    # lay out the stand-in where the layout script writes the drawn fingers
    if case is not None:
        text = parameter_header(values) + (CASES / case).read_text()
        (layout / "fanout_array_fingers.spice").write_text(text)
    return run_deck(tmp_path, "stress")


def stress_values(drawn, flat, drawn_r=1.0, flat_r=1.0):
    values = {"unit_s": 1e-5, "drawn_r": drawn_r, "flat_r": flat_r}
    for k, (one, other) in enumerate(zip(drawn, flat), start=1):
        values[f"drawn{k}"] = one
        values[f"flat{k}"] = other
    return values


def worst_shift_pct(drawn, flat, drawn_r=1.0, flat_r=1.0):
    return max(100 * abs((one / drawn_r) / (other / flat_r) - 1) for one, other in zip(drawn, flat))


def test_stress_known_answer(tmp_path):
    drawn = (1.0003, 0.9991, 1.0004, 1.0)
    flat = (1.0, 1.0001, 0.9999, 1.0002)
    values = stress_values(drawn, flat, drawn_r=1.0002, flat_r=0.9998)
    run = run_stress(tmp_path, "fingers.spice", values, "known answer")

    # output 2 moves most, and downwards, once each copy is taken against its own MR
    run.check("shift_pct", worst_shift_pct(drawn, flat, 1.0002, 0.9998))


@pytest.mark.parametrize(
    "shifts",
    [(0.0004, -0.0001, 0.00005, 0.0002), (0.0002, 0.00005, -0.0001, 0.0004)],
    ids=["worst_first", "worst_last"],
)
def test_stress_worst_output(tmp_path, shifts):
    drawn = tuple(1 + shift for shift in shifts)
    run = run_stress(tmp_path, "fingers.spice", stress_values(drawn, (1.0,) * 4), f"shifts {shifts}")
    run.check("shift_pct", 0.04)


def test_stress_fingers_missing(tmp_path):
    run = run_stress(tmp_path, None, label="finger file not written")
    run.check_missing("shift_pct")


def test_stress_fingers_garbled(tmp_path):
    run = run_stress(tmp_path, "fingers_garbled.spice", label="truncated element line")
    run.check_missing("shift_pct")


def test_stress_stand_in_ports():
    print("pins: fingers.spice against the layout script", flush=True)

    # take the port list from the line that writes each finger subcircuit
    written = re.search(r"\.subckt fanout_array_fingers_\$suffix ([^\"]+)\"", LAYOUT_SCRIPT.read_text())
    assert written, f"{LAYOUT_SCRIPT.name} writes no finger subcircuit"
    assert written.group(1).lower().split() == FINGER_PORTS
    for name, pins in subckt_pins(CASES / "fingers.spice").items():
        assert pins == FINGER_PORTS, f"pins of {name} differ from the layout script's"


# Garbled stand-in

HEADROOM_FIGURES = (
    "mirror_margin_mv",
    "floor_margin_mv",
    "reference_margin_mv",
    "booster_margin_mv",
    "replica_margin_mv",
    "shunt_margin_mv",
    "bias_margin_mv",
)


@pytest.mark.parametrize(
    "deck, names",
    [
        ("transfer", ("error_pct", "error_0v9_pct")),
        ("rout", ("min_mohm",)),
        ("match", MATCH_FIGURES),
        ("headroom", HEADROOM_FIGURES),
        ("wakeup", ("time_us", "peak_out_ua", "peak_in_v", "vs_min_mv", "vs_over_vdd_mv", "aid_margin_mv")),
        ("loop", ("booster_pm_deg", "input_pm_deg", "rail_pm_deg")),
        ("supply", ("iq_ua", "ipd_na")),
        ("stuck", ("error_pct",)),
        ("ramp", ("error_pct", "peak_out_ua")),
        ("glitch", ("vs_min_mv", "vs_over_vdd_mv", "error_pct", "peak_out_ua", "recovery_us")),
        ("lateref", ("x_over_vdd_mv", "peak_out_ua", "time_us")),
        ("refloss", ("x_over_vdd_mv", "peak_out_ua", "time_us")),
    ],
)
def test_garbled_macro(tmp_path, deck, names):
    run = run_bench(tmp_path, deck, "garbled.spice", label="truncated element line")
    run.check_missing(*names)


# Leaf-cell benches

def run_cell_bench(tmp_path, deck, cells, values=None, label=""):
    print(f"{deck}: {label}", flush=True)
    benches = tmp_path / "benches"
    benches.mkdir()

    # write the stand-ins beside the deck
    (benches / "cells.spice").write_text(parameter_header(values) + (CASES / cells).read_text())
    return run_deck(tmp_path, deck, include="cells.spice")


@pytest.mark.parametrize("gain", [100.0, 300.0, 1000.0])
def test_boost_known_answer(tmp_path, gain):
    values = {"boost_gain": gain, "boost_level": 1.2, "boost_vsg": 0.65}
    run = run_cell_bench(tmp_path, "boost", "cells.spice", values, f"gain {gain:g}")
    run.check("gain_db", 20 * math.log10(gain), tolerance=0.01)


def test_pd_known_answer(tmp_path):
    values = {"pd_leak": 2e9, "pd_clamp": 1e9}
    run = run_cell_bench(tmp_path, "pd", "cells.spice", values, "known answer")

    # the supply reaches VSS and the clamped G lines, which the bench holds at 0 V
    run.check("leakage_na", 1e9 * VDD * (1 / 2e9 + 1 / 1e9))


@pytest.mark.parametrize("deck, name", [("boost", "gain_db"), ("bias", "target_margin_mv"), ("pd", "leakage_na")])
def test_cell_bench_garbled(tmp_path, deck, name):
    run = run_cell_bench(tmp_path, deck, "cells_garbled.spice", label="truncated element line")
    run.check_missing(name)


# Stand-in pins

def subckt_pins(path):
    pins = {}
    for line in path.read_text().replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            pins[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return pins


@pytest.mark.parametrize("case", sorted(path.name for path in CASES.glob("*.spice")))
def test_stand_in_pins(case):
    print(f"pins: {case}", flush=True)
    project = subckt_pins(TESTS.parent / "spice" / "fanout.spice")
    project.update(subckt_pins(BENCHES / "fixture.spice"))

    # compare only the subcircuits that the project also defines
    for name, pins in subckt_pins(CASES / case).items():
        if name in project:
            assert pins == project[name], f"{case}: pins of {name} differ from the project's"



@pytest.mark.parametrize("cell", ["fanout_boost", "fanout_bias", "fanout_pd"])
def test_cell_stand_in_pins(cell):
    print(f"pins: {cell} stand-ins", flush=True)
    netlist = TESTS.parent / "build" / "xschem" / f"{cell}.spice"
    assert netlist.is_file(), f"{netlist} is not built; run make first"
    pins = subckt_pins(netlist)[cell]
    for case in ("cells.spice", "cells_garbled.spice"):
        stand_ins = subckt_pins(CASES / case)
        if cell in stand_ins:
            assert stand_ins[cell] == pins, f"{case}: pins of {cell} differ from its schematic's"

# Figure parser

def test_parser_rejects_missing_and_nan():
    log = "error_pct = 3.5e-01\nbooster_pm_deg = nan\nmin_mohm = garbage\n"
    assert read_figure(log, "error_pct") == pytest.approx(0.35)
    for name in ("booster_pm_deg", "min_mohm", "time_us"):
        with pytest.raises(FigureMissing):
            read_figure(log, name)
