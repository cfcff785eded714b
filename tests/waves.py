"""Waveform files and printed figures shared by the post-script tests."""

import numpy as np

VDD = 1.8


def write_wrdata(path, columns):
    """A file as wrdata writes it with wr_vecnames and wr_singlescale."""
    with open(path, "w") as handle:
        handle.write(" ".join(columns) + "\n")
        np.savetxt(handle, np.column_stack(list(columns.values())))


def figures(text):
    """The name = number lines of a post script's output."""
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def level(t, spans, high=VDD):
    """A signal at high within each (begin, end) span and 0 elsewhere."""
    value = np.zeros_like(t)
    for begin, end in spans:
        value[(t >= begin) & (t < end)] = high
    return value
