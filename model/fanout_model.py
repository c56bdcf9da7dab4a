"""Behavioural model of the bias fan-out"""

from dataclasses import dataclass

import numpy as np
from scipy import integrate, stats

OUTPUTS = 4


def agreement(predicted, transistor):
    """Worst |I_model - I_transistor| / I_transistor over the outputs, in %."""
    predicted = np.asarray(predicted, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    if predicted.shape != transistor.shape or not np.all(transistor > 0):
        raise ValueError("model and transistor currents do not pair up")
    return 100 * float(np.max(np.abs(predicted - transistor) / transistor))


def error_gap(predicted, transistor, input_current):
    """Worst |model error - transistor error| over the outputs and levels, in ppm of IN.

    predicted, transistor: output currents as [output, level]; input_current: I_IN at each level.
    """
    predicted = np.asarray(predicted, dtype=float)
    transistor = np.asarray(transistor, dtype=float)
    input_current = np.asarray(input_current, dtype=float)
    if predicted.ndim != 2 or predicted.shape != transistor.shape or input_current.shape != predicted.shape[1:]:
        raise ValueError("model and transistor currents do not pair up by output and level")
    if not (np.all(np.isfinite(predicted)) and np.all(np.isfinite(transistor)) and np.all(input_current > 0)):
        raise ValueError("a current is not finite or IN carries no current")
    model_error = predicted / input_current - 1
    transistor_error = transistor / input_current - 1
    return 1e6 * float(np.max(np.abs(model_error - transistor_error)))


def rout_deviation(model_rout, transistor_rout):
    """Worst |Rout_model / Rout_transistor - 1| over the outputs and levels, in %."""
    model_rout = np.asarray(model_rout, dtype=float)
    transistor_rout = np.asarray(transistor_rout, dtype=float)
    if model_rout.shape != transistor_rout.shape or model_rout.size == 0:
        raise ValueError("model and transistor output resistances do not pair up")
    if not (np.all(model_rout > 0) and np.all(transistor_rout > 0)):
        raise ValueError("an output resistance is not positive")
    return 100 * float(np.max(np.abs(model_rout / transistor_rout - 1)))


def sigma_ratio(model_sigma, errors):
    """Model sigma over sample sigma for the output whose samples are least likely under the model.

    model_sigma: each output's sigma against IN; errors: each sample's output errors against IN, as
    [sample, output]. An output's sample variance times (n - 1) over the model's variance follows
    chi-square with n - 1 degrees of freedom, so the output with the smallest two-sided tail
    probability is the worst. Returns that output's index, from 0, and its ratio.
    """
    model_sigma = np.asarray(model_sigma, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if errors.ndim != 2 or errors.shape[1] != model_sigma.shape[0] or errors.shape[0] < 3:
        raise ValueError("too few samples, or samples and model outputs do not pair up")
    if not (np.all(np.isfinite(errors)) and np.all(model_sigma > 0)):
        raise ValueError("a sample is not finite or a model sigma is not positive")
    if np.any(np.ptp(errors, axis=0) == 0):
        raise ValueError("the samples of an output do not spread")
    count = errors.shape[0]
    sample_sigma = np.std(errors, axis=0, ddof=1)
    statistic = (count - 1) * sample_sigma ** 2 / model_sigma ** 2
    tail = 2 * np.minimum(stats.chi2.cdf(statistic, count - 1), stats.chi2.sf(statistic, count - 1))
    worst = int(np.argmin(tail))
    return worst, float(model_sigma[worst] / sample_sigma[worst])


@dataclass
class Mirror:
    input_current: float          # A, I_IN at which the gate was found (array bench)
    gate: float                   # V, VGN at that current, which is also the voltage at IN (array bench)
    gain: np.ndarray              # I_Mk / I_MR with equal gate and drain voltages, per output (array bench)
    output_resistance: np.ndarray  # ohm, ro_m of M1..M4 at the booster's drain level (array bench)
    input_leakage: float          # A, drain-to-bulk current of CR at IN, which MR never sees (array bench)
    efficiency: np.ndarray        # 1/V, gm/ID of MR, M1..M4 at that gate (array bench)


@dataclass
class Cascode:
    level: np.ndarray             # V, output voltages at which the rest is given (array bench)
    gate: np.ndarray              # V, cascode gate that carries the mirror current, [output, level]
    transconductance: np.ndarray  # S, gm_c at that gate, [output, level] (array bench)
    body: np.ndarray              # S, gmb_c, [output, level] (array bench)
    output_resistance: np.ndarray  # ohm, ro_c, [output, level] (array bench)
    drain_leakage: np.ndarray     # A, drain-to-bulk current, impact ionisation and junction, [output, level]


@dataclass
class Booster:
    level: np.ndarray             # V, output levels at which the gain is given (booster bench)
    gain: np.ndarray              # V/V, A at low frequency at each level (booster bench)
    trip: float                   # V, mirror drain at which the output sits at the cascode gate (booster bench)
    target: float                 # V, VXT from the rail follower's replica (booster bench)

    def gain_at(self, level):
        """Gain at an output level, which must lie within the measured levels."""
        level = np.asarray(level, dtype=float)
        if level.min() < self.level.min() or level.max() > self.level.max():
            raise ValueError(f"booster output {level.min():.3f} to {level.max():.3f} V lies outside the measured "
                             f"{self.level.min():.3f} to {self.level.max():.3f} V")
        order = np.argsort(self.level)
        return np.exp(np.interp(level, self.level[order], np.log(self.gain[order])))

    @property
    def offset(self):
        """Input offset against the replica's target, common to every booster."""
        return self.trip - self.target


@dataclass
class Mismatch:
    threshold_coefficient: float  # mV um, A_VT of the mirror devices (samples bench, through gm/ID)
    mirror_area: np.ndarray       # um2, gate area of MR, M1..M4 (netlist)
    booster_coefficient: float    # mV um, input offset of one booster times sqrt(W L) (samples bench)
    booster_area: float           # um2, gate area of the booster's input device (netlist)

    def threshold_sigma(self):
        """Threshold sigma of MR, M1..M4, in V."""
        return self.threshold_coefficient / 1000 / np.sqrt(self.mirror_area)

    def booster_sigma(self):
        """Input offset sigma of one booster, in V."""
        return self.booster_coefficient / 1000 / np.sqrt(self.booster_area)


@dataclass
class FanoutModel:
    mirror: Mirror
    cascode: Cascode
    booster: Booster
    mismatch: Mismatch

    def regulated_resistance(self):
        """Rout = ro_c (1 + ro_m (gm_c (1 + A) + gmb_c)) + ro_m, per output and level, with A taken
        at the cascode gate voltage that the booster must drive there."""
        ro_m = self.mirror.output_resistance[:, None]
        ro_c = self.cascode.output_resistance
        gm_c = self.cascode.transconductance
        gmb_c = self.cascode.body
        gain = self.booster.gain_at(self.cascode.gate)
        return ro_c * (1 + ro_m * (gm_c * (1 + gain) + gmb_c)) + ro_m

    def output_resistance(self):
        """Regulated resistance in parallel with the cascode's drain-to-bulk conductance."""
        leakage_conductance = np.gradient(self.cascode.drain_leakage, self.cascode.level, axis=1)
        return 1 / (1 / self.regulated_resistance() + leakage_conductance)

    def output_resistance_at(self, level):
        """Output resistance of each output at one output voltage."""
        if not self.cascode.level[0] <= level <= self.cascode.level[-1]:
            raise ValueError(f"output voltage {level:.3f} V outside the fitted range")
        return np.array([np.interp(level, self.cascode.level, row) for row in self.output_resistance()])

    def rout_at(self, level):
        """Least output resistance of the four outputs at one output voltage."""
        return float(np.min(self.output_resistance_at(level)))

    def currents(self, level, input_current, deviation=None):
        """Output currents I_k(V) for the input current I_IN, as [output, level] or [sample, output, level].

        I_k = gain_k (1 + d_k) / (1 + d_R) (1 + (x_k - x_R) / (ro_m I_M)) (I_IN - I_leak)
              + integral from V_IN to V of dv / Rout_k + I_db,k(V)
        """
        level = np.atleast_1d(np.asarray(level, dtype=float))
        grid = self.cascode.level
        if level.min() < grid[0] or level.max() > grid[-1]:
            raise ValueError(f"output voltage outside the fitted range {grid[0]:.2f} to {grid[-1]:.2f} V")

        # change of channel current along the output voltage, zero at IN
        charge = integrate.cumulative_trapezoid(1 / self.regulated_resistance(), grid, axis=1, initial=0)
        at_input = np.array([np.interp(self.mirror.gate, grid, row) for row in charge])
        swing = np.array([np.interp(level, grid, row) for row in charge]) - at_input[:, None]
        leakage = np.array([np.interp(level, grid, row) for row in self.cascode.drain_leakage])

        # mirror current with the mismatch of each device and booster
        mirror_current = input_current - self.mirror.input_leakage
        scale = self.mirror.gain
        if deviation is not None:
            devices, offsets = deviation
            drain_shift = (offsets[..., 1:] - offsets[..., :1]) / (self.mirror.output_resistance * mirror_current)
            scale = scale * (1 + devices[..., 1:]) / (1 + devices[..., :1]) * (1 + drain_shift)
        return (scale * mirror_current)[..., None] + swing + leakage

    def worst_error(self, levels, input_current):
        """Worst |I_k / I_IN - 1| over the outputs and levels, in %."""
        error = self.currents(levels, input_current) / input_current - 1
        return 100 * float(np.max(np.abs(error)))

    def mirror_sigma(self):
        """Relative current sigma of MR, M1..M4, from each device's threshold sigma and gm/ID."""
        return self.mirror.efficiency * self.mismatch.threshold_sigma()

    def draw(self, count, seed):
        """Draw device deviations of MR, M1..M4 and booster offsets of R, 1..4."""
        generator = np.random.default_rng(seed)
        devices = generator.normal(size=(count, OUTPUTS + 1)) * self.mirror_sigma()
        offsets = generator.normal(size=(count, OUTPUTS + 1)) * self.mismatch.booster_sigma()
        return devices, offsets

    def sensitivity(self, input_current, step=1e-6):
        """Change of each output's error against IN per unit of each deviation, as [output, source],
        with the sources d_R, d_1..d_4 and then x_R, x_1..x_4 in V.

        The slopes are taken through currents(), so that the sigma and covariance follow the same
        equation as drawn samples.
        """
        sources = 2 * (OUTPUTS + 1)
        unit = np.eye(sources) * step
        devices = np.concatenate([unit, -unit])[:, :OUTPUTS + 1]
        offsets = np.concatenate([unit, -unit])[:, OUTPUTS + 1:]
        currents = self.currents([self.mirror.gate], input_current, (devices, offsets))[:, :, 0]
        return ((currents[:sources] - currents[sources:]) / (2 * step * input_current)).T

    def error_covariance(self, input_current):
        """Covariance of the outputs' errors against IN from mismatch, as [output, output]."""
        spread = np.concatenate([self.mirror_sigma(), np.full(OUTPUTS + 1, self.mismatch.booster_sigma())])
        slope = self.sensitivity(input_current)
        return slope @ np.diag(spread ** 2) @ slope.T

    def output_sigma(self, input_current):
        """Each output's sigma against IN from mismatch, relative."""
        return np.sqrt(np.diag(self.error_covariance(input_current)))

    def pair_sigma(self):
        """Sigma of the difference of outputs 1 and 2, in %, as the match bench takes it."""
        devices = self.mirror_sigma()[1:3]
        drain = self.mismatch.booster_sigma() / (self.mirror.output_resistance[:2] * self.mirror.input_current)
        return 100 * float(np.sqrt(np.sum(devices ** 2) + np.sum(drain ** 2)))


def from_record(record):
    """Rebuild a fitted model from the parameters that the model bench recorded."""
    def block(kind, values):
        return kind(**{key: np.asarray(value) if isinstance(value, list) else value for key, value in values.items()})

    return FanoutModel(mirror=block(Mirror, record["mirror"]), cascode=block(Cascode, record["cascode"]),
                       booster=block(Booster, record["booster"]), mismatch=block(Mismatch, record["mismatch"]))
