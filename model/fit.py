"""Fits of the model's parameters to block bench results"""

import numpy as np
from scipy import interpolate, optimize

from fanout_model import Booster, Cascode, Mirror, Mismatch


class FitError(Exception):
    pass


def solve_gate(gate, current, target):
    """Gate voltage at which a monotonic current reaches the target, and the slope there."""
    if not np.all(np.diff(current) > 0):
        raise FitError("current does not rise with the gate voltage")
    if not current[0] < target < current[-1]:
        raise FitError(f"{target:.4g} A lies outside the swept {current[0]:.4g} to {current[-1]:.4g} A")
    curve = interpolate.PchipInterpolator(gate, current)
    root = optimize.brentq(lambda value: curve(value) - target, gate[0], gate[-1], xtol=1e-9)
    return root, float(curve(root, 1))


def fit_mirror(gate, reference, outputs, raised, lowered, drain_step, input_current, input_leakage):
    """Mirror gate for the input current, gains at equal drains, gm/ID of every device, and ro_m
    of each output.

    gate: swept VGN; reference: MR current; outputs, raised, lowered: M1..M4 currents, [output, gate],
    with their drains at the booster's level, raised and lowered by drain_step. input_leakage(v) is CR's
    drain-to-bulk current with its drain at v, which the input current feeds but MR never sees.
    """
    log_reference = interpolate.CubicSpline(gate, np.log(reference))

    def shortfall(value):
        return np.exp(log_reference(value)) - (input_current - input_leakage(value))

    if not shortfall(gate[0]) < 0 < shortfall(gate[-1]):
        raise FitError("the input current lies outside the swept mirror gate")
    level = optimize.brentq(shortfall, gate[0], gate[-1], xtol=1e-9)
    mirror_current = float(np.exp(log_reference(level)))

    def log_curves(rows):
        return [interpolate.CubicSpline(gate, np.log(row)) for row in rows]

    def at_gate(rows):
        return np.array([np.exp(curve(level)) for curve in log_curves(rows)])

    # gm/ID is the slope of the log current along the gate
    log_outputs = log_curves(outputs)
    at_level = np.array([np.exp(curve(level)) for curve in log_outputs])
    efficiency = np.array([log_reference(level, 1)] + [curve(level, 1) for curve in log_outputs], dtype=float)
    if not np.all(efficiency > 0):
        raise FitError("a mirror device's current does not rise with its gate")

    raised_level = at_gate(raised)
    lowered_level = at_gate(lowered)
    if np.any(raised_level <= at_level) or np.any(at_level <= lowered_level):
        raise FitError("the mirror current does not rise with its drain voltage")
    return Mirror(input_current=input_current, gate=float(level), gain=at_level / mirror_current,
                  output_resistance=2 * drain_step / (raised_level - lowered_level),
                  input_leakage=float(input_leakage(level)), efficiency=efficiency)


def fit_cascode(level, gates, channel, drain, body, source_step, targets):
    """Cascode small-signal terms at the gate that carries each output's mirror current.

    level: output voltages; gates: gate voltages of the sweeps; channel, drain, body: channel
    current, drain current and channel current with the source raised by source_step, each as
    [output, gate, level]. targets: each output's mirror current.
    """
    outputs, count = len(targets), len(level)
    gate = np.zeros((outputs, count))
    transconductance = np.zeros_like(gate)
    conductance = np.zeros_like(gate)
    body_term = np.zeros_like(gate)
    leakage = np.zeros_like(gate)
    for output in range(outputs):
        curves = [interpolate.PchipInterpolator(gates, channel[output, :, index]) for index in range(count)]
        for index in range(count):
            at_gate, slope = solve_gate(gates, channel[output, :, index], targets[output])
            gate[output, index], transconductance[output, index] = at_gate, slope

            # drain conductance along the output voltage, at this gate
            lower, upper = max(index - 1, 0), min(index + 1, count - 1)
            conductance[output, index] = ((curves[upper](at_gate) - curves[lower](at_gate))
                                          / (level[upper] - level[lower]))
            leakage[output, index] = interpolate.PchipInterpolator(
                gates, drain[output, :, index] - channel[output, :, index])(at_gate)

            # Raising the source lowers VGS, VBS and VDS together, so the gate that restores the
            # current has moved by (gm + gmb + gds) / gm times the source step.
            raised_gate, _ = solve_gate(gates, body[output, :, index], targets[output])
            total = slope * (raised_gate - at_gate) / source_step
            body_term[output, index] = total - slope - conductance[output, index]
    if np.any(conductance <= 0):
        raise FitError("the cascode's drain current does not rise with its drain voltage")
    return Cascode(level=np.asarray(level), gate=gate, transconductance=transconductance, body=body_term,
                   output_resistance=1 / conductance, drain_leakage=leakage)


def fit_booster(inputs, outputs, levels, gains, gate_level, target):
    """Trip point and gain curve of the booster from its points near the cascode gate level.

    Each point has the booster's input and output voltage, the level its bench loop aimed the
    output at, and the gain there. The trip point is taken at the cascode gate level.
    """
    inputs, outputs, levels, gains = (np.asarray(values, dtype=float) for values in (inputs, outputs, levels, gains))
    if not np.all(gains > 1):
        raise FitError(f"booster gain {gains.min():.3g} is not above 1")
    nearest = int(np.argmin(np.abs(levels - gate_level)))
    if abs(levels[nearest] - gate_level) > 1e-6:
        raise FitError("no booster point at the cascode gate level")
    trip = inputs[nearest] + (outputs[nearest] - levels[nearest]) / gains[nearest]
    return Booster(level=outputs, gain=gains, trip=float(trip), target=float(target))


def fit_mismatch(currents, nominal_gain, mirror_area, efficiency, trips, booster_area):
    """Threshold mismatch coefficients, in the PDK's form sigma_VT = A_VT / sqrt(W L), from the
    samples of mirror units and boosters.

    currents: [unit, device] drain currents of MR, M1..M4 in each mirror unit, all at one gate and
    drain voltage; nominal_gain: each device's current against MR's without mismatch; efficiency:
    each device's gm/ID there; trips: each booster's input voltage at the cascode gate level. A
    device's log current deviates by gm/ID A_VT / sqrt(W L), so each unit's common log current is
    taken with W L / (gm/ID)^2 as weights, and A_VT is the maximum-likelihood value.
    """
    units, devices = currents.shape
    if units < 3 or len(trips) < 3:
        raise FitError("too few mismatch samples")
    efficiency = np.asarray(efficiency, dtype=float)
    if efficiency.shape != (devices,) or not np.all(efficiency > 0):
        raise FitError("every mirror device needs a positive gm/ID")
    deviation = np.log(currents / nominal_gain)
    area = np.asarray(mirror_area, dtype=float)
    weights = area / efficiency ** 2
    centre = (deviation * weights).sum(axis=1, keepdims=True) / weights.sum()
    threshold = (deviation - centre) / efficiency
    variance = (threshold ** 2 * area).sum() / (units * (devices - 1))
    offset_sigma = float(np.std(trips, ddof=1))
    return Mismatch(threshold_coefficient=1000 * float(np.sqrt(variance)), mirror_area=area,
                    booster_coefficient=1000 * offset_sigma * float(np.sqrt(booster_area)),
                    booster_area=float(booster_area))
