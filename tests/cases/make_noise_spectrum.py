"""Writes a small ngspice noise plot with known generators, for the noise tests."""

from pathlib import Path

import numpy as np

FREQUENCY = np.array([1e5, 1e6, 1e7, 1e8, 1e9])
THERMAL = np.full(5, 3e-12)                     # V/sqrt(Hz) across the 1 ohm sense resistor
FLICKER = 4e-11 * np.sqrt(1e6 / FREQUENCY)
BIAS = np.full(5, 5e-12)
SENSE = np.full(5, 1.44e-10)


def write(path):
    device = np.sqrt(THERMAL ** 2 + FLICKER ** 2)
    total = np.sqrt(THERMAL ** 2 + FLICKER ** 2 + BIAS ** 2 + SENSE ** 2)
    vectors = [
        ("frequency", "frequency grid=3", FREQUENCY),
        ("inoise_spectrum", "voltage-density", 2 * total),
        ("onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8", "voltage-density", device),
        ("onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.1overf", "voltage-density", FLICKER),
        ("onoise.m.xa.xm1.msky130_fd_pr__nfet_01v8.id", "voltage-density", THERMAL),
        ("onoise.m.xbias.xm3.msky130_fd_pr__nfet_01v8_lvt", "voltage-density", BIAS),
        ("onoise.m.xbias.xm3.msky130_fd_pr__nfet_01v8_lvt.id", "voltage-density", BIAS),
        ("onoise_rs_a", "voltage-density", SENSE),
        ("onoise_rs_a_thermal", "voltage-density", SENSE),
        ("onoise_rs_a_1overf", "voltage-density", np.zeros(5)),
        ("onoise_spectrum", "voltage-density", total),
    ]
    lines = ["Title: noise spectrum test case, written by tests/cases/make_noise_spectrum.py", "Date: none",
             "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {FREQUENCY.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point in range(FREQUENCY.size):
        lines.append(f" {point}\t{FREQUENCY[point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, _, values in vectors[1:]]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


if __name__ == "__main__":
    import sys
    write(sys.argv[1])
