"""The model and noise benches: block simulations at the run's corner, then the charge model."""

import json
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy import optimize

from . import blocks, measure, model, post

RATE = post.CLOCK_HZ
TONE_AMPLITUDE = 0.4
TONE_BIN = 64
RECORD = 4096
STEP = 0.4
NOISE_PROBES = tuple(name for name in model.NOISE_TERMS if not name.startswith("input"))

# The probes read each integrator's own pins, the model's terms the top level's signs. xint1's outp
# pin is v1p and the model's v1 is -(v1p - v1n), so integrator 1's output and state probes read
# their terms negated, while its summing node reads sum1p - sum1n as probed. Integrator 2's output
# and state are probed as in the model, and its summing node reads -(sum2p - sum2n). A pair's
# covariance takes the product of its two signs, which flips both reset pairs.
PROBE_SIGNS = {"amplify1_out": -1, "amplify1_state": -1, "reset1_out": -1, "reset1_sum": 1,
               "amplify2_out": 1, "amplify2_state": 1, "reset2_out": 1, "reset2_sum": -1}
CORRELATION_TOLERANCE = 1e-3


def corner():
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        raise blocks.SimulationError("SIGNOFF_VDD and SIGNOFF_TEMP must be set; run this through signoff") from None


def seed():
    text = os.environ.get("SIGNOFF_SEED", "")
    return int(text) if text.strip() else 1


def rppd_noise(folder):
    """Number of rppd bodies that make thermal noise in the reset runs, where the reset resistors
    carry the loop; none means the kit's resistors are silent in .noise and the estimate is void."""
    count = 0
    for probe in ("reset1_sum", "reset2_sum"):
        path = folder / f"contributions_{probe}.txt"
        if not path.is_file():
            raise blocks.SimulationError(f"{path}: no noise contributions")
        for line in path.read_text().splitlines():
            match = re.match(r"^onoise_total_\S+_body thermal noise\s*=\s*(\S+)", line)
            if match and float(match.group(1)) > 0:
                count += 1
    if count == 0:
        raise blocks.SimulationError("no rppd resistor makes thermal noise in .noise")
    return count


def noise_figure(figures, name):
    value = figures.get(name)
    if value is None:
        raise blocks.SimulationError(f"the noise run printed no figure for {name}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise blocks.SimulationError(f"the noise figure {name} = {value!r} is not a number") from None
    if not np.isfinite(value) or value < 0:
        raise blocks.SimulationError(f"the noise figure {name} = {value} is not usable")
    return value


def pair_covariances(figures, sigmas):
    """Covariance (V^2) of the model's two terms in each correlated pair, from the noise of the sum
    and of the difference of the pair's probes: var(a + b) - var(a - b) = 4 cov(a, b)."""
    covariances = {}
    for pair, (first, second) in model.CORRELATED.items():
        plus = noise_figure(figures, f"{pair}_plus_vrms")
        minus = noise_figure(figures, f"{pair}_minus_vrms")
        covariance = (plus**2 - minus**2) / 4
        product = sigmas[first] * sigmas[second]
        if product <= 0:
            raise blocks.SimulationError(f"no noise on {first} or {second} to correlate")
        correlation = covariance / product
        if not abs(correlation) <= 1 + CORRELATION_TOLERANCE:
            raise blocks.SimulationError(f"the probes of {pair} show a correlation of {correlation:.6g}, "
                                         f"outside [-1, 1]")
        covariance = float(np.clip(covariance, -product, product))
        covariances[pair] = PROBE_SIGNS[first] * PROBE_SIGNS[second] * covariance
    return covariances


def block_figures(temperature, levels=None):
    """OTA transfers, the noise of each phase and the covariance of each correlated pair, with both
    pairs at the given summing-node levels."""
    levels = dict(levels or {})
    folder, _ = blocks.run("benches/model/transfer.sp", "transfer", levels)
    drive1, output1, balance1 = blocks.transfer(folder, "out1")
    drive2, output2, balance2 = blocks.transfer(folder, "out2")
    first = model.Transfer(drive1, output1)
    second = model.Transfer(drive2, output2)
    levels.update(balance1=f"{balance1:.9g}", balance2=f"{balance2:.9g}")
    folder, figures = blocks.run("benches/model/noise.sp", "noise", levels)
    sigmas = {probe: noise_figure(figures, f"{probe}_vrms") for probe in NOISE_PROBES}
    return first, second, sigmas, pair_covariances(figures, sigmas), rppd_noise(folder)


def add_kt_over_c(sigmas, capacitors1, temperature):
    """C11's plate is sampled twice a cycle by switches outside any OTA loop: tracking the input
    to the end of phi2, and grounded to the end of phi1."""
    plate = np.sqrt(model.kt_over_c(capacitors1["signal"], temperature))
    return dict(sigmas, input_track=plate, input_reset=plate)


def build(capacitors1, capacitors2, ota1, ota2, settling=(0.0, 0.0), residues=((0.0, 0.0), (0.0, 0.0))):
    first = model.Integrator(ota=ota1, settling=settling[0], residue=residues[0][0], residue_own=residues[0][1],
                             **capacitors1)
    second = model.Integrator(ota=ota2, settling=settling[1], residue=residues[1][0], residue_own=residues[1][1],
                              **capacitors2)
    return model.Biquad(first, second)


def step_samples(biquad, lead=300, after=12):
    """The settling bench's step in the model: integrator outputs from the cycle of the step on."""
    inputs = np.r_[np.full(lead, -STEP), np.full(after, STEP)]
    first, second = biquad.run(inputs)
    return first[lead:], second[lead:]


def summing_levels(folder, vdd):
    """Summing-node levels of the 10 MHz step run: common mode at the end of each reset and each
    amplify phase, and the difference that each reset leaves, fitted against both outputs."""
    columns = ["time", "v(sample)", "v(outp)", "v(outn)", "v(xdut.phi1e)", "v(xdut.v1p)", "v(xdut.v1n)",
               "v(xdut.phi2e)", "v(xdut.sum1p)", "v(xdut.sum1n)", "v(xdut.sum2p)", "v(xdut.sum2n)"]
    table = measure.read_table(folder / "settling.txt", columns)
    time = table["time"]
    end1 = measure.crossings(time, table["v(xdut.phi1e)"], vdd / 2, "fall")
    end2 = measure.crossings(time, table["v(xdut.phi2e)"], vdd / 2, "fall")
    strobe = post.strobes(table, vdd)
    end1 = end1[end1 > strobe[1]]
    pairs = [(t1, strobe[strobe < t1][-1], end2[end2 > t1][0]) for t1 in end1 if np.any(end2 > t1)]
    if len(pairs) < 5:
        raise measure.MeasurementError("too few full cycles in the step run")
    ends1, strobes_before, ends2 = (np.array(column) for column in zip(*pairs))

    def at(name, instants):
        return measure.sample(time, table[name], instants)

    # model signs: v1 is -(v1p - v1n), w is outp - outn; the summing node of integrator 1 reads as
    # sum1p - sum1n, that of integrator 2 as -(sum2p - sum2n)
    v1 = -(at("v(xdut.v1p)", ends1) - at("v(xdut.v1n)", ends1))
    w_before = at("v(outp)", strobes_before) - at("v(outn)", strobes_before)
    w_after = np.array([at("v(outp)", [t])[0] - at("v(outn)", [t])[0] for t in strobe[np.searchsorted(strobe, ends1)]])
    reset2 = -(at("v(xdut.sum2p)", ends1) - at("v(xdut.sum2n)", ends1))
    reset1 = at("v(xdut.sum1p)", ends2) - at("v(xdut.sum1n)", ends2)

    def fit(residue, other, own):
        design = np.column_stack([np.ones(residue.size), other, own])
        coefficients, *_ = np.linalg.lstsq(design, residue, rcond=None)
        return float(coefficients[1]), float(coefficients[2])

    levels = {
        "int1_reset_cm_v": float(np.mean(0.5 * (at("v(xdut.sum1p)", ends2) + at("v(xdut.sum1n)", ends2)))),
        "int1_active_cm_v": float(np.mean(0.5 * (at("v(xdut.sum1p)", ends1) + at("v(xdut.sum1n)", ends1)))),
        "int2_reset_cm_v": float(np.mean(0.5 * (at("v(xdut.sum2p)", ends1) + at("v(xdut.sum2n)", ends1)))),
        "int2_active_cm_v": float(np.mean(0.5 * (at("v(xdut.sum2p)", ends2) + at("v(xdut.sum2n)", ends2)))),
    }
    residues = (fit(reset1, w_after, v1), fit(reset2, v1, w_before))
    return levels, residues


def calibrate_settling(biquad_fast, biquad_settled, measured):
    """Settling errors of the two integrators that give the model the step errors that the
    transistors show against the settled run, measured the same way."""
    target = np.array([measured["int1_error_pct"], measured["int2_error_pct"]])
    reference = step_samples(biquad_settled)

    def mismatch(settling):
        biquad_fast.first.settling, biquad_fast.second.settling = settling
        errors = post.settling_errors(step_samples(biquad_fast), reference)
        return np.array([errors["int1_error_pct"], errors["int2_error_pct"]]) - target

    solution, info, status, message = optimize.fsolve(mismatch, -target / 100, full_output=True)
    if status != 1 or np.max(np.abs(mismatch(solution))) > 1e-3:
        raise model.ModelError(f"no settling errors reproduce the step errors {target} %: {message}")
    return tuple(float(value) for value in solution)


def noise_bench():
    vdd, temperature = corner()
    _, netlist, folder = blocks.environment()
    capacitors1, capacitors2 = blocks.capacitors(netlist)
    ota1, ota2, sigmas, covariances, resistors = block_figures(temperature)
    sigmas = add_kt_over_c(sigmas, capacitors1, temperature)
    total, shares = model.output_noise(build(capacitors1, capacitors2, ota1, ota2), sigmas, covariances)
    correlations = model.correlations(sigmas, covariances)
    print("note: output_uvrms is an estimate: .noise of each held clock phase, sampled once a cycle,")
    print("note: plus kT/C of C11's plate, folded to the output by the charge model; not a transient noise run")
    print("note: a term's share is its own, and a pair's share and correlation are those of its two terms as the model injects them")
    print(f"note: rppd bodies making thermal noise in the reset runs: {resistors}")
    for name, value in shares.items():
        print(f"{name}_uvrms = {1e6 * value:.6g}")
    for pair, value in correlations.items():
        print(f"{pair}_correlation = {value:.4f}")
    print(f"output_uvrms = {1e6 * total:.6g}")
    summary = {"temperature_c": temperature, "vdd": vdd, "capacitors": [capacitors1, capacitors2],
               "sigmas_v": sigmas, "covariances_v2": covariances, "correlations": correlations,
               "shares_v": shares, "output_v": total, "ota_gain": [ota1.gain, ota2.gain]}
    (folder / "noise.json").write_text(json.dumps(summary, indent=1))
    return 0


def model_bench():
    vdd, temperature = corner()
    _, netlist, folder = blocks.environment()
    capacitors1, capacitors2 = blocks.capacitors(netlist)

    step_folder, _ = blocks.run("benches/model/step.sp", "step")
    measured = post.settling(step_folder, vdd)
    levels, residues = summing_levels(step_folder, vdd)

    ota1, ota2, sigmas, covariances, _ = block_figures(temperature, {"vsum1": f"{levels['int1_active_cm_v']:.5f}",
                                                                     "vsum2": f"{levels['int2_active_cm_v']:.5f}"})
    sigmas = add_kt_over_c(sigmas, capacitors1, temperature)
    settled = build(capacitors1, capacitors2, ota1, ota2)
    biquad = build(capacitors1, capacitors2, ota1, ota2, residues=residues)
    settling = calibrate_settling(biquad, settled, measured)

    impulse_folder, _ = blocks.run("benches/model/impulse.sp", "impulse")
    transistors = post.response(impulse_folder, vdd)["f3db_khz"]
    predicted = model.f3db(biquad, RATE) / 1e3
    ideal = model.f3db(build(capacitors1, capacitors2, model.LinearGain(1e12), model.LinearGain(1e12)), RATE) / 1e3

    record = model.tone_record(biquad, sigmas, TONE_AMPLITUDE, TONE_BIN, RECORD, seed=seed(), covariances=covariances)
    quiet = model.tone_record(biquad, {}, TONE_AMPLITUDE, TONE_BIN, RECORD)

    figures = {
        "ota1_gain_db": 20 * np.log10(ota1.gain), "ota2_gain_db": 20 * np.log10(ota2.gain),
        "int1_step_error_pct": measured["int1_error_pct"], "int2_step_error_pct": measured["int2_error_pct"],
        "int1_settling_pct": 100 * settling[0], "int2_settling_pct": 100 * settling[1],
        "int1_residue": residues[0][0], "int1_residue_own": residues[0][1],
        "int2_residue": residues[1][0], "int2_residue_own": residues[1][1],
        "int1_cm_step_mv": 1e3 * (levels["int1_active_cm_v"] - levels["int1_reset_cm_v"]),
        "int2_cm_step_mv": 1e3 * (levels["int2_active_cm_v"] - levels["int2_reset_cm_v"]),
        "capacitor_f3db_khz": ideal, "transistor_f3db_khz": transistors, "f3db_khz": predicted,
        "f3db_error_pct": 100 * (predicted - transistors) / transistors,
        "thd_dbc": measure.thd_dbc(quiet, TONE_BIN),
        "sndr_db": measure.sndr_db(record, TONE_BIN),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    summary = {"temperature_c": temperature, "vdd": vdd, "capacitors": [capacitors1, capacitors2],
               "levels_v": levels, "sigmas_v": sigmas, "covariances_v2": covariances, "figures": figures,
               "ota_transfer": [ota1.polynomial.convert().coef.tolist(), ota2.polynomial.convert().coef.tolist()]}
    (folder / "model.json").write_text(json.dumps(summary, indent=1))
    np.savetxt(folder / "tone.txt", record)
    np.savetxt(folder / "impulse.txt", model.impulse_response(biquad))
    return 0


def spectrum_bench():
    """Long model spectrum from the block runs alone, for mismatch draws outside CI: no step or
    impulse run, so settling errors and reset residues are left out."""
    vdd, temperature = corner()
    _, netlist, folder = blocks.environment()
    capacitors1, capacitors2 = blocks.capacitors(netlist)
    ota1, ota2, sigmas, covariances, _ = block_figures(temperature)
    sigmas = add_kt_over_c(sigmas, capacitors1, temperature)
    biquad = build(capacitors1, capacitors2, ota1, ota2)
    record = model.tone_record(biquad, sigmas, TONE_AMPLITUDE, TONE_BIN, RECORD, seed=seed(), covariances=covariances)
    quiet = model.tone_record(biquad, {}, TONE_AMPLITUDE, TONE_BIN, RECORD)
    print("note: output_uvrms is an estimate from .noise of each held clock phase and kT/C, as in the noise bench")
    print(f"sndr_db = {measure.sndr_db(record, TONE_BIN):.6g}")
    print(f"thd_dbc = {measure.thd_dbc(quiet, TONE_BIN):.6g}")
    print(f"output_uvrms = {1e6 * model.output_noise(biquad, sigmas, covariances)[0]:.6g}")
    np.savetxt(folder / "tone.txt", record)
    return 0


BENCHES = {"model": model_bench, "noise": noise_bench, "spectrum": spectrum_bench}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hokfilt.command {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        return BENCHES[argv[0]]()
    except (blocks.SimulationError, measure.MeasurementError, model.ModelError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
