"""Codes and ENOB of the power bench's near-Nyquist sine, on the schematic."""

import sys

import numpy as np

from measure.codes import MeasureError, codes_seen
from measure.enob import enob
from measure.sampling import BITS, converter_samples, load_record, record_columns

SAMPLES = 256
CYCLES = 127
SINE_START = 10e-9


def sine_codes(header, rows):
    """The SAMPLES codes of the sine, from its first sampling edge on."""
    time, vin, clock, vdd = record_columns(header, rows, ["time", "v(vin)", "v(clk)", "v(vdd)"])
    bits = record_columns(header, rows, BITS)
    _, codes, sampled_at = converter_samples(time, vin, clock, bits, float(np.median(vdd)))
    codes = codes[sampled_at >= SINE_START][:SAMPLES]
    if len(codes) < SAMPLES:
        raise MeasureError(f"{len(codes)} samples of the sine, not {SAMPLES}")
    return codes


def main():
    header, rows = load_record("power.txt")
    codes = sine_codes(header, rows)
    print(f"sine_codes = {codes_seen(codes)}")
    value, noise = enob(codes, CYCLES)
    print(f"enob_schematic_bits = {value:.4g}")
    print(f"noise_lsb_rms = {noise:.4g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
