from pathlib import Path

import numpy as np
import pytest
from scipy import optimize

from hokfilt import blocks, command, measure, model, post

CASES = Path(__file__).parent / "cases"
UNIT = 250e-15
RATE = 10e6


def ideal():
    return model.ideal_biquad(4 * UNIT, 4 * UNIT, 22 * UNIT, 6 * UNIT, 9 * UNIT, 5 * UNIT)


def ideal_f3db():
    def excess(frequency):
        response = model.ideal_response([0.0, frequency], RATE, 4, 4, 22, 6, 9, 5)
        return abs(response[1]) - abs(response[0]) / np.sqrt(2)
    return optimize.brentq(excess, 100e3, 2e6, xtol=1e-3)


def test_ideal_parts_give_the_ideal_corner():
    assert model.f3db(ideal(), RATE) == pytest.approx(ideal_f3db(), rel=1e-3)
    assert ideal_f3db() == pytest.approx(499e3, rel=2e-3)


def test_ideal_parts_give_unity_dc_gain():
    assert np.sum(model.impulse_response(ideal(), 600)) == pytest.approx(1.0, rel=1e-6)


def test_finite_gain_moves_the_pole_by_the_first_order_formula():
    integrator = model.Integrator(22 * UNIT, 0.0, 4 * UNIT, 4 * UNIT, 0.0, ota=model.LinearGain(1000))
    state = integrator.sample(integrator.amplify(0.0, 0.1 * 22 * UNIT))[1]
    ratios = []
    for _ in range(5):
        following = integrator.sample(integrator.amplify(state, 0.0))[1]
        ratios.append(following / state)
        state = following
    shift = 1 - np.mean(ratios)
    assert shift == pytest.approx(integrator.summing / (1000 * integrator.integrating), rel=0.01)


def test_finite_gain_lowers_the_corner_of_the_biquad():
    finite = ideal()
    finite.first.ota = finite.second.ota = model.LinearGain(100)
    assert model.f3db(finite, RATE) < model.f3db(ideal(), RATE)


def second_order_power_gain(biquad):
    """Sum of h(n)^2 for b k z^-1 / (1 - a z^-1 + r z^-2), in closed form."""
    one, two = biquad.first, biquad.second
    k = (one.feedback / one.integrating) * (two.signal / (two.integrating + two.lossy))
    r = two.integrating / (two.integrating + two.lossy)
    a = 1 + r - k
    gain = (one.signal / one.feedback) * k
    return gain**2 * (1 + r) / ((1 - r) * ((1 + r) ** 2 - a**2))


def test_kt_over_c_of_the_input_capacitor_through_the_biquad():
    biquad = ideal()
    sigma = np.sqrt(model.kt_over_c(1e-12, 26.85))
    assert sigma == pytest.approx(np.sqrt(2 * 1.380649e-23 * 300 / 1e-12))
    sigmas = dict.fromkeys(model.NOISE_TERMS, 0.0)
    sigmas["input_track"] = sigma
    total, shares = model.output_noise(biquad, sigmas)
    assert total**2 == pytest.approx(sigma**2 * second_order_power_gain(biquad), rel=1e-6)
    assert shares["input_track"] == pytest.approx(total)


def test_output_noise_adds_independent_terms_in_power():
    sigmas = dict.fromkeys(model.NOISE_TERMS, 0.0)
    sigmas["input_track"] = sigmas["input_reset"] = 1e-4
    total, _ = model.output_noise(ideal(), sigmas)
    sigmas["input_reset"] = 0.0
    single, _ = model.output_noise(ideal(), sigmas)
    assert total == pytest.approx(np.sqrt(2) * single, rel=1e-9)


@pytest.mark.parametrize("correlation", [0.8, -0.8])
def test_correlated_pair_gives_the_closed_form_variance(correlation):
    # integrator 1's output and state terms reach the output as the input (CI1/C11)(z^-1 s + (1 - z^-1) o),
    # so var = R0 (sigma_s^2 + 2 (sigma_o^2 - c) (1 - rho1)) with rho1 = a / (1 + r) of the resonator
    biquad = ideal()
    one, two = biquad.first, biquad.second
    k = (one.feedback / one.integrating) * (two.signal / (two.integrating + two.lossy))
    r = two.integrating / (two.integrating + two.lossy)
    lag = (1 + r - k) / (1 + r)
    power = (one.integrating / one.signal) ** 2 * second_order_power_gain(biquad)
    state, out = 1e-4, 3e-4
    covariance = correlation * state * out
    expected = power * (state**2 + 2 * (out**2 - covariance) * (1 - lag))

    sigmas = dict.fromkeys(model.NOISE_TERMS, 0.0)
    sigmas.update(amplify1_state=state, amplify1_out=out)
    covariances = dict.fromkeys(model.CORRELATED, 0.0)
    covariances["amplify1"] = covariance
    total, shares = model.output_noise(biquad, sigmas, covariances)
    assert total**2 == pytest.approx(expected, rel=1e-6)
    assert shares["amplify1"] == pytest.approx(total)
    assert shares["amplify1_state"] ** 2 == pytest.approx(power * state**2, rel=1e-6)


def test_seeded_draw_carries_the_pair_covariance():
    biquad = ideal()
    sigmas = dict.fromkeys(model.NOISE_TERMS, 0.0)
    sigmas.update(amplify1_state=1e-4, amplify1_out=3e-4)
    quiet = model.tone_record(biquad, {}, 0.4, 64, 16384)
    for correlation in (0.8, -0.8):
        covariances = dict.fromkeys(model.CORRELATED, 0.0)
        covariances["amplify1"] = correlation * 3e-8
        total, _ = model.output_noise(biquad, sigmas, covariances)
        record = model.tone_record(biquad, sigmas, 0.4, 64, 16384, seed=2, covariances=covariances)
        assert np.std(record - quiet) == pytest.approx(total, rel=0.05)


def test_covariance_outside_the_pair_sigmas_fails():
    sigmas = dict.fromkeys(model.NOISE_TERMS, 1e-5)
    covariances = dict.fromkeys(model.CORRELATED, 0.0)
    covariances["reset2"] = 1.5e-10
    with pytest.raises(model.ModelError, match="reset2"):
        model.output_noise(ideal(), sigmas, covariances)
    del covariances["reset2"]
    with pytest.raises(model.ModelError, match="no covariance for the pair reset2"):
        model.output_noise(ideal(), sigmas, covariances)


def pair_figures():
    """Noise figures of a run with every pair at a probe correlation of 0.5, sigmas of 1 and 2 mV."""
    sigmas = dict.fromkeys(command.NOISE_PROBES, 1e-3)
    figures = {}
    for pair, (first, second) in model.CORRELATED.items():
        sigmas[second] = 2e-3
        covariance = 0.5 * 1e-3 * 2e-3
        figures[f"{pair}_plus_vrms"] = np.sqrt(1e-6 + 4e-6 + 2 * covariance)
        figures[f"{pair}_minus_vrms"] = np.sqrt(1e-6 + 4e-6 - 2 * covariance)
    return figures, sigmas


def test_pair_covariance_takes_the_sign_of_the_model_terms():
    figures, sigmas = pair_figures()
    covariances = command.pair_covariances(figures, sigmas)
    assert covariances["amplify1"] == pytest.approx(1e-6, rel=1e-9)
    assert covariances["amplify2"] == pytest.approx(1e-6, rel=1e-9)
    assert covariances["reset1"] == pytest.approx(-1e-6, rel=1e-9)
    assert covariances["reset2"] == pytest.approx(-1e-6, rel=1e-9)


@pytest.mark.parametrize("value, message", [(None, "no figure for reset1_minus_vrms"), ("1.2e-3V", "not a number"),
                                            (float("nan"), "not usable"), (1e-2, "correlation")])
def test_missing_or_garbled_covariance_figure_fails(value, message):
    figures, sigmas = pair_figures()
    if value is None:
        del figures["reset1_minus_vrms"]
    else:
        figures["reset1_minus_vrms"] = value
    with pytest.raises(blocks.SimulationError, match=message):
        command.pair_covariances(figures, sigmas)


def test_noise_at_the_output_passes_straight_to_the_sample():
    sigmas = dict.fromkeys(model.NOISE_TERMS, 0.0)
    sigmas["amplify2_out"] = 1e-4
    total, _ = model.output_noise(ideal(), sigmas)
    assert total > 1e-4


def test_missing_noise_figure_fails_clearly():
    sigmas = dict.fromkeys(model.NOISE_TERMS, 1e-5)
    del sigmas["reset2_out"]
    with pytest.raises(model.ModelError, match="reset2_out"):
        model.output_noise(ideal(), sigmas)


def test_garbled_noise_figure_fails_clearly():
    sigmas = dict.fromkeys(model.NOISE_TERMS, 1e-5)
    sigmas["amplify1_out"] = float("nan")
    with pytest.raises(model.ModelError, match="amplify1_out"):
        model.output_noise(ideal(), sigmas)


def test_transfer_recovers_a_known_gain_and_rejects_a_point_off_the_curve():
    drive = np.linspace(-8e-3, 8e-3, 401)
    output = np.tanh(500 * drive / 1.2) * 1.2
    transfer = model.Transfer(drive, output)
    assert transfer.gain == pytest.approx(500, rel=1e-3)
    assert transfer(0.4) > 0.4 / 500
    glitched = output.copy()
    glitched[210] = -0.3
    with pytest.raises(model.ModelError, match="monotonic"):
        model.Transfer(drive, glitched)


def test_transfer_that_misses_the_swing_fails():
    drive = np.linspace(-1e-3, 1e-3, 101)
    with pytest.raises(model.ModelError, match="does not reach"):
        model.Transfer(drive, 100 * drive)


def write_halves(folder, drive, output, column="out1"):
    for half, keep in (("up", drive >= 0), ("down", drive <= 0)):
        order = np.argsort(np.abs(drive[keep]))
        rows = [" v-sweep  " + column] + [f"{d:.9e} {o:.9e}" for d, o in zip(drive[keep][order], output[keep][order])]
        (folder / f"transfer{column[-1]}_{half}.txt").write_text("\n".join(rows) + "\n")


def test_half_sweeps_join_and_give_the_balance(tmp_path):
    drive = np.linspace(-8e-3, 8e-3, 401)
    offset = 1.3e-3
    write_halves(tmp_path, drive, np.tanh(500 * (drive - offset) / 1.2) * 1.2)
    joined, output, balance = blocks.transfer(tmp_path, "out1")
    assert np.all(np.diff(joined) > 0) and joined.size == 401
    assert balance == pytest.approx(offset, abs=1e-6)


def test_sweep_that_never_balances_fails(tmp_path):
    drive = np.linspace(-8e-3, 8e-3, 401)
    write_halves(tmp_path, drive, 0.5 + 0 * drive)
    with pytest.raises(measure.MeasurementError, match="cross zero"):
        blocks.transfer(tmp_path, "out1")


@pytest.mark.parametrize("name", ["garbled.txt", "empty.txt", "no_output_column.txt"])
def test_garbled_sweep_file_fails(tmp_path, name):
    drive = np.linspace(-8e-3, 8e-3, 401)
    write_halves(tmp_path, drive, 100 * drive)
    (tmp_path / "transfer1_down.txt").write_text((CASES / name).read_text())
    with pytest.raises(measure.MeasurementError):
        blocks.transfer(tmp_path, "out1")


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(measure.MeasurementError, match="no such waveform file"):
        blocks.transfer(tmp_path, "out1")


def test_settling_calibration_recovers_known_errors():
    settled = command.build(*cap_pair(), model.LinearGain(500), model.LinearGain(500))
    truth = command.build(*cap_pair(), model.LinearGain(500), model.LinearGain(500), settling=(0.004, 0.009))
    measured = post.settling_errors(command.step_samples(truth), command.step_samples(settled))
    fitted = command.build(*cap_pair(), model.LinearGain(500), model.LinearGain(500))
    assert command.calibrate_settling(fitted, settled, measured) == pytest.approx((0.004, 0.009), abs=1e-6)


def cap_pair():
    first = {"integrating": 22 * UNIT, "lossy": 0.0, "signal": 4 * UNIT, "feedback": 4 * UNIT, "parasitic": 0.1e-12}
    second = {"integrating": 9 * UNIT, "lossy": 5 * UNIT, "signal": 6 * UNIT, "feedback": 0.0, "parasitic": 0.05e-12}
    return first, second


def test_capacitor_roles_on_both_islands():
    size = (12.9e-6, 12.9e-6, 1.0)
    values = {size[:2]: UNIT}
    devices = [("sum_p", "inp", size), ("sum_n", "inn", size), ("hold_p", "outn", size), ("hold_n", "outp", size),
               ("hold_p", "outn", size), ("hold_n", "outp", size), ("sum_p", "fbp", size), ("fbn", "sum_n", size),
               ("sum_p", "outp", 1e-15), ("sum_n", "outn", 1e-15), ("sum_p", "sum_n", 2e-15), ("sum_p", "vss", 3e-15),
               ("sum_p", "hold_p", 5e-15)]
    roles = blocks.classify(devices, values)
    assert roles["signal"] == pytest.approx(UNIT)
    assert roles["feedback"] == pytest.approx(UNIT)
    assert roles["integrating"] == pytest.approx(2 * UNIT)
    assert roles["lossy"] == pytest.approx(-1e-15)
    assert roles["parasitic"] == pytest.approx(4e-15 + 1.5e-15)


def test_integrator_rejects_a_missing_capacitor():
    with pytest.raises(model.ModelError):
        model.Integrator(0.0, 0.0, UNIT, 0.0, 0.0)


@pytest.mark.parametrize("text, value", [("12.9u", 12.9e-6), ("4f", 4e-15), ("1meg", 1e6), ("2.5e-12", 2.5e-12),
                                         ("30.5e-6", 30.5e-6), ("1k", 1e3)])
def test_spice_numbers(text, value):
    assert blocks.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(blocks.SimulationError):
        blocks.spice_number("12..9u")


def test_sndr_of_a_tone_in_known_noise():
    count, tone = 4096, 64
    rng = np.random.default_rng(3)
    n = np.arange(count)
    signal = 0.4 * np.sin(2 * np.pi * tone * n / count)
    for sigma in (1e-3, 2e-3):
        expected = 10 * np.log10(0.4**2 / 2 / sigma**2)
        assert measure.sndr_db(signal + sigma * rng.standard_normal(count), tone) == pytest.approx(expected, abs=0.3)


def test_sndr_counts_harmonics():
    count, tone = 4096, 64
    n = np.arange(count)
    samples = np.sin(2 * np.pi * tone * n / count) + 0.01 * np.sin(2 * np.pi * 3 * tone * n / count)
    assert measure.sndr_db(samples, tone) == pytest.approx(40.0, abs=0.01)


def test_model_tone_record_is_seeded():
    sigmas = dict.fromkeys(model.NOISE_TERMS, 1e-4)
    first = model.tone_record(ideal(), sigmas, 0.4, 64, 4096, seed=5)
    second = model.tone_record(ideal(), sigmas, 0.4, 64, 4096, seed=5)
    assert np.array_equal(first, second)
    assert measure.sndr_db(first, 64) < 80


def test_assemble_leaves_out_cells_the_netlist_provides(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt integrator1 a b\n.ends\n.subckt ota a b\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    deck = blocks.assemble(blocks.ROOT / "benches" / "model" / "noise.sp", header, netlist, {"vsum1": "0.4"})
    assert ".subckt integrator2" in deck
    assert ".subckt ota" not in deck and ".subckt integrator1" not in deck
    assert ".param vsum1=0.4" in deck
    with pytest.raises(blocks.SimulationError, match="no .param"):
        blocks.assemble(blocks.ROOT / "benches" / "model" / "noise.sp", header, netlist, {"nothing": "1"})
