from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from hokfilt import measure, post

CASES = Path(__file__).parent / "cases"
RATE = 10e6


def tone(count, tone_bin, amplitude, phase=0.0):
    n = np.arange(count)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / count + phase)


# spectra

def test_thd_of_known_harmonics():
    x = tone(128, 2, 0.4) + tone(128, 4, 0.004, 0.3) + tone(128, 6, 0.002, 1.1)
    expected = 10 * np.log10((0.004**2 + 0.002**2) / 0.4**2)
    assert measure.thd_dbc(x, 2) == pytest.approx(expected, abs=0.01)
    assert expected == pytest.approx(-39.03, abs=0.01)


def test_thd_counts_a_folded_harmonic():
    # the 40th harmonic of bin 2 sits at bin 80 and folds to bin 48
    x = tone(128, 2, 0.4) + tone(128, 80, 0.01)
    assert 48 in measure.harmonic_bins(128, 2)
    assert measure.thd_dbc(x, 2) == pytest.approx(20 * np.log10(0.01 / 0.4), abs=0.01)


def test_thd_ignores_offset_and_other_bins():
    x = tone(128, 2, 0.4) + 0.05 + tone(128, 5, 0.01)
    assert measure.thd_dbc(x, 2) < -200


def test_tone_gain_of_delayed_half():
    x = tone(128, 2, 0.4)
    y = 0.5 * np.roll(x, 1)
    assert measure.tone_gain_db(x, y, 2) == pytest.approx(-6.0206, abs=1e-3)
    assert measure.tone_gain_db(y, x, 2) == pytest.approx(6.0206, abs=1e-3)


def test_spectrum_needs_a_tone():
    with pytest.raises(measure.MeasurementError):
        measure.thd_dbc(np.zeros(128), 2)
    with pytest.raises(measure.MeasurementError):
        measure.thd_dbc(tone(128, 2, 0.4), 64)


# impulse response

def test_f3db_of_one_real_pole():
    a = 0.9
    impulse = (1 - a) * a ** np.arange(400)
    expected = RATE / (2 * np.pi) * np.arccos((1 + a**2 - 2 * (1 - a) ** 2) / (2 * a))
    f3db, dc_gain = measure.impulse_f3db(impulse, RATE)
    assert f3db == pytest.approx(expected, rel=1e-3)
    assert dc_gain == pytest.approx(0.0, abs=1e-3)


def test_f3db_of_a_butterworth_biquad():
    # the bilinear transform with prewarping puts the -3 dB point exactly at 500 kHz
    b, a = signal.butter(2, 500e3, fs=RATE)
    unit = np.zeros(200)
    unit[0] = 1.0
    impulse = signal.lfilter(b, a, unit)
    f3db, dc_gain = measure.impulse_f3db(impulse, RATE)
    assert f3db == pytest.approx(500e3, rel=1e-3)
    assert dc_gain == pytest.approx(0.0, abs=1e-3)


def test_f3db_ignores_delay_and_scales_gain():
    b, a = signal.butter(2, 500e3, fs=RATE)
    unit = np.zeros(200)
    unit[1] = 2.0
    f3db, dc_gain = measure.impulse_f3db(signal.lfilter(b, a, unit), RATE)
    assert f3db == pytest.approx(500e3, rel=1e-3)
    assert dc_gain == pytest.approx(6.0206, abs=1e-3)


def test_f3db_of_inverted_response_is_the_same():
    b, a = signal.butter(2, 500e3, fs=RATE)
    unit = np.zeros(200)
    unit[0] = -1.0
    f3db, dc_gain = measure.impulse_f3db(signal.lfilter(b, a, unit), RATE)
    assert f3db == pytest.approx(500e3, rel=1e-3)
    assert dc_gain == pytest.approx(0.0, abs=1e-3)


def test_f3db_fails_on_flat_or_empty_response():
    with pytest.raises(measure.MeasurementError):
        measure.impulse_f3db([1.0, 0, 0, 0, 0], RATE)
    with pytest.raises(measure.MeasurementError):
        measure.impulse_f3db([], RATE)
    with pytest.raises(measure.MeasurementError):
        measure.impulse_f3db([1.0, np.nan, 0, 0], RATE)


# edges and settling

def test_crossings_tell_rise_from_fall():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    wave = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert measure.crossings(time, wave, 0.5, "rise") == pytest.approx([1.5])
    assert measure.crossings(time, wave, 0.25, "fall") == pytest.approx([3.75])
    with pytest.raises(measure.MeasurementError):
        measure.crossings(time, wave, 0.5, "both")


def test_settle_takes_the_last_exit_not_the_first_entry():
    instants = np.arange(8) * 1e-7
    values = np.array([0.5, 0.3, 0.01, 0.05, 0.005, 0.001, 0.0, 0.0])
    assert measure.settle_time(instants, values, 0.0, 0.02, 0.0) == pytest.approx(4e-7)
    assert measure.settle_time(instants, values, 0.0, 0.02, 1e-7) == pytest.approx(3e-7)


def test_settle_is_clamped_at_zero_when_already_settled():
    instants = np.arange(5) * 1e-7
    values = np.array([0.5, 0.0, 0.0, 0.0, 0.0])
    assert measure.settle_time(instants, values, 0.0, 0.02, 2e-7) == 0.0
    assert measure.settle_time(instants, np.zeros(5), 0.0, 0.02, 0.0) == 0.0


def test_settle_follows_a_moving_target():
    instants = np.arange(6) * 1e-7
    target = np.linspace(0.40, 0.45, 6)
    values = np.array([0.30, 0.35, 0.42, 0.425, 0.44, 0.45])
    # against the final level alone the fourth sample still looks 25 mV off
    assert measure.settle_time(instants, values, target, 0.02, 0.0) == pytest.approx(2e-7)
    assert measure.settle_time(instants, values, 0.45, 0.02, 0.0) == pytest.approx(4e-7)
    with pytest.raises(measure.MeasurementError, match="0.45"):
        measure.settle_time(instants, values - 0.1, target, 0.02, 0.0)


def test_settle_fails_when_never_settled():
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(np.arange(4.0), np.array([0.0, 0.0, 0.0, 1.0]), 0.0, 0.1, 0.0)


def test_sample_outside_the_waveform_fails():
    with pytest.raises(measure.MeasurementError):
        measure.sample(np.array([0.0, 1.0]), np.array([0.0, 1.0]), [2.0])


# inputs that must fail

@pytest.mark.parametrize("name", ["garbled.txt", "no_output_column.txt", "empty.txt", "absent.txt"])
def test_bad_waveform_file_fails_clearly(name):
    with pytest.raises(measure.MeasurementError, match=name):
        measure.read_table(CASES / name, ["time", "v(sample)", "v(outp)"])


def test_post_reports_a_missing_waveform(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1
    assert "thd.txt" in capsys.readouterr().err
    assert post.main(["nosuchbench"]) == 2


# whole bench scripts on waveforms of known answer

def write_wrdata(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(f"{name:<16}" for name in names)]
    lines += [" ".join(f"{value: .8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def strobe_waveforms(outputs, inputs, vdd=1.2):
    """Held values that change between strobes, and a strobe falling at 49 ns of every 100 ns cycle."""
    time = np.arange(0, len(outputs) * 100e-9, 1e-9)
    cycle = np.floor(time / 100e-9).astype(int)
    strobe = np.where((time % 100e-9) < 49e-9, vdd, 0.0)
    return {"time": time, "v(sample)": strobe,
            "v(outp)": 0.45 + 0.5 * outputs[cycle], "v(outn)": 0.45 - 0.5 * outputs[cycle],
            "v(sigp)": 0.6 + 0.5 * inputs[cycle], "v(sign)": 0.6 - 0.5 * inputs[cycle]}


def known_biquad_record(cycles):
    b, a = signal.butter(2, 500e3, fs=RATE)
    inputs = np.zeros(cycles)
    inputs[10] = 0.4
    outputs = 0.003 + signal.lfilter(np.concatenate([[0.0], b]), a, inputs)
    return strobe_waveforms(outputs, inputs)


def test_response_script_on_a_known_biquad(tmp_path):
    # 52 cycles, as in the 5.2 us of benches/response.sp
    write_wrdata(tmp_path / "response.txt", known_biquad_record(52))
    figures = post.response(tmp_path, 1.2)
    assert figures["f3db_khz"] == pytest.approx(500, rel=1e-3)
    assert figures["dc_gain_db"] == pytest.approx(0.0, abs=0.01)


def test_response_script_fails_on_a_short_record(tmp_path):
    write_wrdata(tmp_path / "response.txt", known_biquad_record(10 + post.IMPULSE_CYCLES - 1))
    with pytest.raises(measure.MeasurementError, match="too few samples"):
        post.response(tmp_path, 1.2)


def test_thd_script_on_a_known_tone(tmp_path):
    n = np.arange(160)
    inputs = 0.4 * np.sin(2 * np.pi * n / 64)
    outputs = 0.9 * np.roll(inputs, 1) + 0.0004 * np.sin(4 * np.pi * n / 64)
    write_wrdata(tmp_path / "thd.txt", strobe_waveforms(outputs, inputs))
    figures = post.thd(tmp_path, 1.2)
    assert figures["thd_dbc"] == pytest.approx(20 * np.log10(0.0004 / 0.36), abs=0.05)
    assert figures["gain_db"] == pytest.approx(20 * np.log10(0.9), abs=0.01)


def test_settled_value_of_a_butterworth_step():
    b, a = signal.butter(2, 500e3, fs=RATE)
    record = 0.7e-3 + signal.lfilter(b, a, np.full(14, 0.9e-3))
    assert measure.settled_value(record[3:]) == pytest.approx(1.6e-3, abs=1e-9)


def test_settled_value_of_a_settled_record_is_its_mean():
    assert measure.settled_value(np.full(11, -2.1e-3)) == pytest.approx(-2.1e-3, abs=1e-12)


def test_settled_value_refuses_a_record_that_does_not_decay():
    with pytest.raises(measure.MeasurementError):
        measure.settled_value(1e-3 * np.cos(0.3 * np.arange(12)))


def test_offset_script_extrapolates_a_settling_record(tmp_path):
    b, a = signal.butter(2, 500e3, fs=RATE)
    outputs = 0.8e-3 + signal.lfilter(b, a, np.full(14, 0.6e-3))
    write_wrdata(tmp_path / "offset.txt", strobe_waveforms(outputs, np.zeros(14)))
    assert post.offset(tmp_path, 1.2)["offset_mv"] == pytest.approx(1.4, abs=1e-4)


def test_offset_script_keeps_its_sign(tmp_path):
    outputs = np.full(30, -0.0021)
    write_wrdata(tmp_path / "offset.txt", strobe_waveforms(outputs, np.zeros(30)))
    assert post.offset(tmp_path, 1.2)["offset_mv"] == pytest.approx(-2.1, abs=1e-6)


def test_ideal_biquad_of_the_capacitor_plan():
    # the ideal ratios give 499 kHz, 0 dB at DC, -0.04 dB at fs/64 and -26.3 dB at 2.5 MHz
    from hokfilt import plot
    from scipy import optimize
    f3db = optimize.brentq(lambda f: abs(plot.ideal_response(f, RATE)) - 1 / np.sqrt(2), 1e5, 2e6)
    assert f3db == pytest.approx(499e3, rel=2e-3)
    assert abs(plot.ideal_response(1.0, RATE)) == pytest.approx(1.0, rel=1e-9)
    assert 20 * np.log10(abs(plot.ideal_response(156.25e3, RATE))) == pytest.approx(-0.04, abs=0.01)
    assert 20 * np.log10(abs(plot.ideal_response(2.5e6, RATE))) == pytest.approx(-26.3, abs=0.05)


@pytest.mark.parametrize("order", [1, -1])
def test_settling_error_is_taken_at_the_largest_settled_sample(order):
    settled = np.array([-50.0, -200.0, -120.0])[::order]
    fast = settled + np.array([1.0, 2.0, -3.0])[::order]
    errors = post.settling_errors((fast, -settled), (settled, settled))
    assert errors["int1_error_pct"] == pytest.approx(-1.0)
    assert errors["int2_error_pct"] == pytest.approx(-200.0)


def test_settling_error_of_no_samples_fails():
    with pytest.raises(measure.MeasurementError, match="integrator 2"):
        post.settling_errors((np.ones(3), np.array([])), (np.ones(3), np.ones(3)))


def test_settling_needs_its_reference_run(tmp_path):
    with pytest.raises(measure.MeasurementError, match="settling"):
        post.settling(tmp_path, 1.2)


def startup_table(path, ramp, offset):
    """A start-up record: the supply ramps to 1.2 V, the strobe falls every 100 ns, and the output
    common mode sits offset above 0.375 of the supply from 1 us on."""
    time = np.arange(0, 5e-6, 1e-9)
    vdd = np.minimum(time / ramp, 1.0) * 1.2
    sample = np.where((time % 100e-9) < 50e-9, 1.2, 0.0)
    common = np.where(time < 1e-6, 0.0, 0.375 * vdd + offset)
    core = np.minimum(time / 1e-6, 1.0) * 0.04
    rows = np.column_stack([time, vdd, sample, common + 0.1, common - 0.1, core])
    header = "time v(vdd) v(sample) v(outp) v(outn) v(xdut.xbias.nres)"
    np.savetxt(path / "startup.txt", rows, header=header, comments="")


def test_startup_settles_against_the_ramping_supply(tmp_path):
    from hokfilt import post
    # the supply passes 1.08 V at 3.6 us and still rises, so a fixed 0.45 V target would count the
    # samples up to 3.8 us as unsettled
    startup_table(tmp_path, 4e-6, 0.005)
    figures = post.startup(tmp_path, 1.2)
    assert figures["cm_settle_us"] == 0.0
    assert figures["cm_error_mv"] == pytest.approx(5.0, abs=0.05)
    startup_table(tmp_path, 4e-6, -0.03)
    with pytest.raises(measure.MeasurementError, match="never settled"):
        post.startup(tmp_path, 1.2)
