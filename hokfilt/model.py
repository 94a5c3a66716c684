"""Charge model of the hokfilt biquad with its errors and noise, one clock phase at a time.

Voltages are differential and measured from each node's reset level. In phi1 integrator 1
amplifies: C11 gives up the input it tracked in phi2 and C12 the output that integrator 2 held,
and the charge lands on CI1. In phi2 integrator 2 amplifies: C21 gives up integrator 1's output
and CI2 shares its charge with CQ2. Both outputs are taken at the end of their amplify phase.

On the summing and hold nodes of an amplifying integrator, charge is conserved:

    (CI + CQ) v + (CI + Cs) g(v) = CI s + Q

with s the state that CI kept through the reset, Q the charge of the capacitors whose far plates
step, Cs every capacitance on the summing node but CI, and g(v) the summing-node voltage that the
OTA needs for the output v (v / A for a linear OTA). The state that CI keeps for the next cycle is
s' = v + g(v). An output that falls short of v by e v at the sampling instant leaves the share
Cs / (CI + Cs) of that error in the state, and the rest on the summing node, which the reset
clears.
"""

from dataclasses import dataclass, field

import numpy as np

from . import measure

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

# noise terms, each a sampled differential voltage per clock cycle
NOISE_TERMS = ("input_track", "input_reset",
               "amplify1_out", "amplify1_state", "reset1_sum", "reset1_out",
               "amplify2_out", "amplify2_state", "reset2_sum", "reset2_out")

# terms that one OTA's noise leaves in the same phase, each pair with its own covariance
CORRELATED = {"amplify1": ("amplify1_out", "amplify1_state"), "reset1": ("reset1_out", "reset1_sum"),
              "amplify2": ("amplify2_out", "amplify2_state"), "reset2": ("reset2_out", "reset2_sum")}


class ModelError(ValueError):
    """A model parameter that is missing or cannot be used."""


class LinearGain:
    """An OTA with a flat DC gain: g(v) = v / A."""

    def __init__(self, gain):
        if not np.isfinite(gain) or gain <= 0:
            raise ModelError(f"OTA gain must be positive and finite, not {gain}")
        self.gain = float(gain)

    def __call__(self, v):
        return v / self.gain

    def slope(self, v):
        return 1.0 / self.gain


class Transfer:
    """An OTA's DC transfer from a sweep: the summing-node difference that each output needs,
    fitted as a polynomial of the output over the swing that the sweep covers."""

    DEGREE = 5

    def __init__(self, drive, output, swing=0.5):
        drive = np.asarray(drive, dtype=float)
        output = np.asarray(output, dtype=float)
        if drive.ndim != 1 or drive.size != output.size or drive.size < 20:
            raise ModelError("an OTA transfer needs matching sweeps of at least 20 points")
        if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(output))):
            raise ModelError("an OTA transfer with non-finite points")
        inside = np.abs(output) <= swing
        if output.min() > -swing or output.max() < swing:
            raise ModelError(f"the sweep does not reach +-{swing} V at the output")
        if np.any(np.diff(output[inside]) <= 0):
            raise ModelError("the output does not rise monotonically with the drive")
        self.polynomial = np.polynomial.Polynomial.fit(output[inside], drive[inside], self.DEGREE)
        self.polynomial = self.polynomial - self.polynomial(0.0)
        self.derivative = self.polynomial.deriv()
        if self.slope(0.0) <= 0:
            raise ModelError("the OTA transfer has no positive gain")

    def __call__(self, v):
        return self.polynomial(v)

    def slope(self, v):
        return self.derivative(v)

    @property
    def gain(self):
        return 1.0 / self.slope(0.0)


@dataclass
class Integrator:
    integrating: float          # CI
    lossy: float                # CQ, summing node to output
    signal: float               # C11 or C21
    feedback: float             # C12, or 0
    parasitic: float            # everything else on the summing and hold nodes
    ota: object = field(default_factory=lambda: LinearGain(1e12))
    settling: float = 0.0       # step error at the sampling instant, as a share of the output
    residue: float = 0.0        # summing-node difference left by the reset, per volt of the other stage
    residue_own: float = 0.0    # and per volt of this stage's last output

    def __post_init__(self):
        for name in ("integrating", "lossy", "signal", "feedback", "parasitic"):
            value = getattr(self, name)
            if not np.isfinite(value):
                raise ModelError(f"capacitance {name} = {value} is not usable")
        # a net parasitic to the far side's output or feedback net reads as a small negative CQ or C12
        if self.integrating <= 0 or self.signal <= 0 or self.parasitic < 0:
            raise ModelError(f"an integrator needs CI, an input capacitor and no negative island capacitance, "
                             f"not CI {self.integrating}, Cin {self.signal}, Cp {self.parasitic}")
    @property
    def summing(self):
        """Cs: every capacitance on the summing node but CI."""
        return self.signal + self.feedback + self.lossy + self.parasitic

    @property
    def state_share(self):
        """Share of an output error that stays in the state: Cs / (CI + Cs)."""
        return self.summing / (self.integrating + self.summing)

    def amplify(self, state, charge):
        """Settled output v of (CI + CQ) v + (CI + Cs) g(v) = CI s + Q, by Newton's method."""
        target = self.integrating * state + charge
        outer = self.integrating + self.lossy
        inner = self.integrating + self.summing
        v = target / outer
        for _ in range(20):
            step = (outer * v + inner * self.ota(v) - target) / (outer + inner * self.ota.slope(v))
            v -= step
            if abs(step) < 1e-12:
                return v
        raise ModelError(f"the amplify phase does not converge for a charge of {charge:g} C")

    def sample(self, v, noise_out=0.0, noise_state=0.0):
        """Output at the sampling instant, and the state that CI keeps."""
        short = self.settling * v
        return v - short + noise_out, v + self.ota(v) - self.state_share * short + noise_state


@dataclass
class Biquad:
    first: Integrator
    second: Integrator

    def run(self, inputs, sources=None):
        """Outputs of integrator 1 and 2 at their sampling instants for input samples u(n); sources
        maps noise terms to one value per cycle."""
        inputs = np.asarray(inputs, dtype=float)
        count = inputs.size
        terms = {name: np.zeros(count) for name in NOISE_TERMS}
        for name, values in (sources or {}).items():
            if name not in terms:
                raise ModelError(f"unknown noise term {name}")
            values = np.asarray(values, dtype=float)
            if values.shape != (count,):
                raise ModelError(f"noise term {name} needs {count} values")
            terms[name] = values
        one, two = self.first, self.second
        first = np.empty(count)
        second = np.empty(count)
        state1 = state2 = held2 = reset1_out = reset1_sum = 0.0
        for n in range(count):
            # phi1: C11 gives up the tracked input, C12 the held output of integrator 2
            reset2_out = terms["reset2_out"][n]
            charge = (one.signal * (inputs[n] + terms["input_track"][n] - terms["input_reset"][n])
                      - one.feedback * (held2 - reset2_out)
                      + one.lossy * reset1_out
                      - one.summing * reset1_sum)
            v1 = one.amplify(state1, charge)
            first[n], state1 = one.sample(v1, terms["amplify1_out"][n], terms["amplify1_state"][n])
            reset2_sum = two.residue * first[n] + two.residue_own * held2 + terms["reset2_sum"][n]

            # phi2: C21 gives up integrator 1's output, CQ2 swings from the reset level
            reset1_out = terms["reset1_out"][n]
            charge = (two.signal * (first[n] - reset1_out)
                      + two.lossy * reset2_out
                      - two.summing * reset2_sum)
            v2 = two.amplify(state2, charge)
            second[n], state2 = two.sample(v2, terms["amplify2_out"][n], terms["amplify2_state"][n])
            reset1_sum = one.residue * second[n] + one.residue_own * first[n] + terms["reset1_sum"][n]
            held2 = second[n]
        return first, second


def ideal_biquad(c11, c12, ci1, c21, ci2, cq2):
    """The biquad with ideal parts and no parasitics."""
    return Biquad(Integrator(ci1, 0.0, c11, c12, 0.0), Integrator(ci2, cq2, c21, 0.0, 0.0))


def ideal_response(frequency, rate, c11, c12, ci1, c21, ci2, cq2):
    """H(z) = (C11/C12) k z / (z^2 - (1 + r - k) z + r), k = (C12/CI1) (C21/(CI2 + CQ2)), r = CI2/(CI2 + CQ2)."""
    k = (c12 / ci1) * (c21 / (ci2 + cq2))
    r = ci2 / (ci2 + cq2)
    z = np.exp(2j * np.pi * np.asarray(frequency) / rate)
    return (c11 / c12) * k * z / (z**2 - (1 + r - k) * z + r)


def impulse_response(biquad, cycles=400, amplitude=1e-3):
    """Output samples per volt of a one-sample input pulse, small enough to stay linear."""
    inputs = np.zeros(cycles)
    inputs[0] = amplitude
    return biquad.run(inputs)[1] / amplitude


def f3db(biquad, rate, cycles=400):
    """-3 dB frequency (Hz) of the model, from its impulse response."""
    return measure.impulse_f3db(impulse_response(biquad, cycles), rate)[0]


def kt_over_c(capacitance, temperature_c):
    """Differential variance of one sampling of a capacitor pair: 2 kT / C."""
    return 2 * BOLTZMANN * (temperature_c + KELVIN) / capacitance


def correlations(sigmas, covariances=None):
    """Correlation coefficient of each correlated pair whose two terms are both in sigmas, from
    the pair's covariance (V^2); without covariances every pair is independent."""
    found = {}
    for pair, (first, second) in CORRELATED.items():
        if first not in sigmas or second not in sigmas:
            continue
        if covariances is None:
            found[pair] = 0.0
            continue
        if pair not in covariances:
            raise ModelError(f"no covariance for the pair {pair}")
        covariance = covariances[pair]
        if not np.isfinite(covariance):
            raise ModelError(f"covariance of {pair} = {covariance} is not usable")
        product = sigmas[first] * sigmas[second]
        if product == 0:
            if covariance != 0:
                raise ModelError(f"covariance of {pair} = {covariance:g} V^2 with a silent term")
            found[pair] = 0.0
            continue
        correlation = covariance / product
        if abs(correlation) > 1 + 1e-9:
            raise ModelError(f"correlation of {pair} = {correlation:.6g} lies outside [-1, 1]")
        found[pair] = float(np.clip(correlation, -1.0, 1.0))
    return found


def unit_response(biquad, name, cycles=400, lead=8, size=1e-6):
    """Output of integrator 2 per volt of one sample of a noise term, from its cycle on."""
    zero = np.zeros(cycles + lead)
    pulse = np.zeros(cycles + lead)
    pulse[lead] = size
    quiet = biquad.run(zero)[1]
    return (biquad.run(zero, {name: pulse})[1][lead:] - quiet[lead:]) / size


def output_noise(biquad, sigmas, covariances=None):
    """Differential output noise (V rms), with the share (V rms) of each term alone and of each
    correlated pair drawn together. Each term is white from cycle to cycle; with h the unit
    response of a term and c the covariance of a pair,

        var = sum over terms of sigma^2 sum(h^2) + sum over pairs of 2 c sum(h_a h_b)
    """
    missing = [name for name in NOISE_TERMS if name not in sigmas]
    if missing:
        raise ModelError(f"no noise figure for {', '.join(missing)}")
    for name, value in sigmas.items():
        if not np.isfinite(value) or value < 0:
            raise ModelError(f"noise figure {name} = {value} is not usable")
    rho = correlations(sigmas, covariances)
    responses = {name: unit_response(biquad, name) for name in NOISE_TERMS}

    shares = {name: sigmas[name] * float(np.sqrt(np.sum(responses[name] ** 2))) for name in NOISE_TERMS}
    variance = sum(share**2 for share in shares.values())
    for pair, (first, second) in CORRELATED.items():
        covariance = rho[pair] * sigmas[first] * sigmas[second]
        cross = 2 * covariance * float(np.sum(responses[first] * responses[second]))
        shares[pair] = float(np.sqrt(max(shares[first] ** 2 + shares[second] ** 2 + cross, 0.0)))
        variance += cross
    return float(np.sqrt(max(variance, 0.0))), shares


def tone_record(biquad, sigmas, amplitude, tone_bin, length=4096, settle=256, seed=1, covariances=None):
    """Output record of a coherent tone with seeded noise: amplitude (V peak, differential) at
    tone_bin cycles per length samples, after settle cycles. Each correlated pair is drawn from
    its 2x2 covariance through the Cholesky factor [[1, 0], [rho, sqrt(1 - rho^2)]]."""
    rng = np.random.default_rng(seed)
    count = settle + length
    n = np.arange(count)
    inputs = amplitude * np.sin(2 * np.pi * tone_bin * n / length)
    draws = {name: rng.standard_normal(count) for name in sigmas}
    for pair, rho in correlations(sigmas, covariances).items():
        first, second = CORRELATED[pair]
        draws[second] = rho * draws[first] + np.sqrt(1 - rho**2) * draws[second]
    sources = {name: sigmas[name] * draws[name] for name in sigmas}
    return biquad.run(inputs, sources)[1][settle:]
