"""Figures of the hokfilt benches, computed from the waveforms that their decks write."""

import os
import sys
from pathlib import Path

import numpy as np

from . import measure

CLOCK_HZ = 10e6
TONE_BIN = 2
RECORD = 128
SETTLE = 32
IMPULSE_CYCLES = 40
OFFSET_RECORD = 11
CM_TOLERANCE = 0.020
CM_RATIO = 0.375


def strobes(table, vdd):
    """Falling edges of the ADC strobe, where both input and output are taken."""
    instants = measure.crossings(table["time"], table["v(sample)"], vdd / 2, "fall")
    if instants.size == 0:
        raise measure.MeasurementError("the sample strobe never falls")
    return instants


def differential(table, instants, plus, minus):
    return (measure.sample(table["time"], table[plus], instants)
            - measure.sample(table["time"], table[minus], instants))


def response(folder, vdd, cycles=IMPULSE_CYCLES):
    """-3 dB frequency and DC gain from the sampled impulse response."""
    table = measure.read_table(folder / "response.txt", ["time", "v(sample)", "v(outp)", "v(outn)", "v(sigp)", "v(sign)"])
    instants = strobes(table, vdd)
    inputs = differential(table, instants, "v(sigp)", "v(sign)")
    outputs = differential(table, instants, "v(outp)", "v(outn)")

    pulse = np.nonzero(np.abs(inputs) > 0.5 * np.abs(inputs).max())[0]
    if pulse.size != 1:
        raise measure.MeasurementError(f"expected one sampled input pulse, found {pulse.size}")
    start = pulse[0]
    if start < 3 or start + cycles > outputs.size:
        raise measure.MeasurementError("the impulse leaves too few samples before or after it")

    baseline = outputs[start - 3:start + 1].mean()
    impulse = (outputs[start:start + cycles] - baseline) / inputs[start]
    f3db, dc_gain = measure.impulse_f3db(impulse, CLOCK_HZ)
    return {"f3db_khz": f3db / 1e3, "dc_gain_db": dc_gain}


def thd(folder, vdd):
    """THD and gain of the fs/64 tone over the last 128 samples (two periods), after 32 settling cycles."""
    table = measure.read_table(folder / "thd.txt", ["time", "v(sample)", "v(outp)", "v(outn)", "v(sigp)", "v(sign)"])
    instants = strobes(table, vdd)
    if instants.size < SETTLE + RECORD:
        raise measure.MeasurementError(f"{instants.size} samples, {SETTLE + RECORD} needed")
    record = instants[-RECORD:]
    outputs = differential(table, record, "v(outp)", "v(outn)")
    inputs = differential(table, record, "v(sigp)", "v(sign)")
    return {"thd_dbc": measure.thd_dbc(outputs, TONE_BIN),
            "gain_db": measure.tone_gain_db(inputs, outputs, TONE_BIN)}


def offset(folder, vdd):
    """Differential output with no input, settled value of the samples after the third."""
    table = measure.read_table(folder / "offset.txt", ["time", "v(sample)", "v(outp)", "v(outn)"])
    instants = strobes(table, vdd)
    if instants.size < OFFSET_RECORD + 3:
        raise measure.MeasurementError(f"{instants.size} samples, {OFFSET_RECORD + 3} needed")
    outputs = differential(table, instants[3:], "v(outp)", "v(outn)")
    return {"offset_mv": 1e3 * measure.settled_value(outputs)}


def startup(folder, vdd):
    """Settling of the output common mode and of the bias core after the supply reaches 1.08 V."""
    table = measure.read_table(folder / "startup.txt", ["time", "v(vdd)", "v(sample)", "v(outp)", "v(outn)", "v(xdut.xbias.nres)"])
    time = table["time"]
    ready = measure.crossings(time, table["v(vdd)"], 1.08 - 1e-6, "rise")
    if ready.size == 0:
        raise measure.MeasurementError("the supply never reaches 1.08 V")
    start = ready[0]

    instants = strobes(table, vdd)
    instants = instants[instants > start - 1e-6]
    common = 0.5 * (measure.sample(time, table["v(outp)"], instants) + measure.sample(time, table["v(outn)"], instants))
    # a slow ramp is still rising after 1.08 V, so the target follows the supply at each strobe
    target = CM_RATIO * measure.sample(time, table["v(vdd)"], instants)
    cm_settle = measure.settle_time(instants, common, target, CM_TOLERANCE, start)
    cm_error = common[-1] - target[-1]

    core = table["v(xdut.xbias.nres)"]
    final = core[-1]
    if final <= 0:
        raise measure.MeasurementError("the bias core carries no current at the end")
    bias_settle = measure.settle_time(time, core, final, 0.1 * final, start)
    return {"cm_settle_us": cm_settle * 1e6, "bias_settle_us": bias_settle * 1e6, "cm_error_mv": cm_error * 1e3}


def integrator_samples(path, vdd):
    """Each integrator's differential output at its sampling instants, and the index of the input step."""
    table = measure.read_table(path, ["time", "v(sample)", "v(outp)", "v(outn)", "v(xdut.phi1e)", "v(xdut.v1p)", "v(xdut.v1n)"])
    first = measure.crossings(table["time"], table["v(xdut.phi1e)"], vdd / 2, "fall")
    second = strobes(table, vdd)
    if first.size < 4 or second.size < 4:
        raise measure.MeasurementError("too few sampling instants")
    first_outputs = differential(table, first, "v(xdut.v1p)", "v(xdut.v1n)")
    step = int(np.argmax(np.abs(np.diff(first_outputs)))) + 1
    second_outputs = differential(table, second[second > first[step]], "v(outp)", "v(outn)")
    if second_outputs.size < 2:
        raise measure.MeasurementError("too few output samples after the step of integrator 1")
    return first_outputs[step:], second_outputs


def settling_errors(samples, reference):
    """Error of each integrator at 10 MHz against the settled reference, at the reference's largest
    sample after the step, as a share of that sample. Both OTAs start every active phase from the
    reset level, so they settle the whole sample and not its change from the last cycle."""
    errors = {}
    for k, (fast, settled) in enumerate(zip(samples, reference), start=1):
        count = min(fast.size, settled.size)
        if count == 0:
            raise measure.MeasurementError(f"no samples of integrator {k} after the step")
        largest = int(np.argmax(np.abs(settled[:count])))
        errors[f"int{k}_error_pct"] = 100 * (fast[largest] - settled[largest]) / settled[largest]
    return errors


def settling(folder, vdd):
    samples = integrator_samples(folder / "settling.txt", vdd)
    reference = integrator_samples(folder / "settling_reference.txt", vdd)
    return settling_errors(samples, reference)


def forced_start(folder, vdd):
    """Time for each integrator's output common mode to return after both outputs start at vdd."""
    table = measure.read_table(folder / "forced_start.txt", ["time", "v(sample)", "v(outp)", "v(outn)", "v(xdut.phi1e)", "v(xdut.v1p)", "v(xdut.v1n)"])
    time = table["time"]
    first = measure.crossings(time, table["v(xdut.phi1e)"], vdd / 2, "fall")
    second = strobes(table, vdd)
    common1 = 0.5 * (measure.sample(time, table["v(xdut.v1p)"], first) + measure.sample(time, table["v(xdut.v1n)"], first))
    common2 = 0.5 * (measure.sample(time, table["v(outp)"], second) + measure.sample(time, table["v(outn)"], second))
    target = CM_RATIO * vdd
    return {"int1_recover_us": 1e6 * measure.settle_time(first, common1, target, CM_TOLERANCE, 0.0),
            "int2_recover_us": 1e6 * measure.settle_time(second, common2, target, CM_TOLERANCE, 0.0)}


# the step errors of settling() are printed by the model bench, which runs the step
BENCHES = {"response": response, "thd": thd, "offset": offset, "startup": startup,
           "forced_start": forced_start}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m hokfilt.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    try:
        figures = BENCHES[argv[0]](folder, vdd)
    except measure.MeasurementError as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
