"""Codes of the power bench's transistor sine against the model's on the same samples."""

import os
import sys

import numpy as np

from measure import model_bench
from measure.codes import MeasureError, load_wrdata, read_header
from measure.enob import enob
from measure.power import CYCLES, SAMPLES, SINE_START, sine_codes

FREQUENCY_GHZ = CYCLES / SAMPLES * 0.5
CLOCK_DELAY_NS = 1.0
CLOCK_EDGE_NS = 0.05


def transistor_codes(power_folder):
    path = os.path.join(power_folder, "power.txt")
    return sine_codes(read_header(path), load_wrdata(path))


def model_codes(root, model_folder, power_folder, corner):
    with open(os.path.join(power_folder, "run.log")) as handle:
        text = handle.read()
    offset = model_bench.printed(text, "sine_offset_v")
    amplitude = model_bench.printed(text, "sine_amplitude_v")
    program = model_bench.compile_model(root, model_folder, "agreement", "model_params.txt")
    record = model_bench.run_model(model_folder, program, "model_sine_agreement", dict(
        corner, mode="sine", trim=16, offset=f"{offset:.6f}", amplitude=f"{amplitude:.6f}",
        frequency=f"{FREQUENCY_GHZ:.9f}", points=SAMPLES, start_ns=f"{SINE_START * 1e9:g}",
        first_edge_ns=f"{CLOCK_DELAY_NS + CLOCK_EDGE_NS / 2:g}"))
    return model_bench.read_words(record, SAMPLES)[1]


def main():
    if len(sys.argv) != 6:
        print("usage: python3 -m measure.sine_agreement POWER_RUN MODEL_RUN TEMP VDD VDDH", file=sys.stderr)
        return 2
    power_folder, model_folder = sys.argv[1:3]
    corner = {"temp": sys.argv[3], "vdd": sys.argv[4], "vddh": sys.argv[5]}
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        transistors = transistor_codes(power_folder)
        model = model_codes(root, model_folder, power_folder, corner)
        share = float(np.mean(transistors == model))
        print(f"agreeing_samples = {share:.4f}")
        print(f"within_one_code = {float(np.mean(np.abs(transistors - model) <= 1)):.4f}")
        print(f"enob_transistors = {enob(transistors, CYCLES)[0]:.4f}")
        print(f"enob_model = {enob(model, CYCLES)[0]:.4f}")
    except (MeasureError, OSError) as error:
        print(f"sine_agreement: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
