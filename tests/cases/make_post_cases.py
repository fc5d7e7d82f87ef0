#!/usr/bin/env python3
"""Writes settle/settle.txt and offset/offset.txt, the records of the settle1 and offset post tests."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 3.3
PERIOD = 200e-9
EDGE = 1e-9
RELEASE = 50e-9


def trapezoid(time, rise, fall):
    return VDD * np.clip(np.minimum((time - rise) / EDGE, (fall + EDGE - time) / EDGE), 0, 1)


def write(path, columns):
    names = list(columns)
    lines = [" " + " ".join(f"{name:<15s}" for name in names)]
    for row in zip(*columns.values()):
        lines.append(" " + " ".join(f"{value: .8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")


def settle_case():
    # five warm-up cycles after the release, then p2 held while vout settles with tau = 5 ns
    # from -0.3 to 0.5 V, so settle_ns = 5 ln(2000)
    warm = 5
    step = 100e-9 + warm * PERIOD
    time = np.union1d(np.arange(0, step + 300e-9, 0.25e-9), np.arange(step, step + 1.2e-6, 10e-9))
    p2 = sum(trapezoid(time, 100e-9 + k * PERIOD, 190e-9 + k * PERIOD) for k in range(warm))
    p2 = p2 + trapezoid(time, step, time[-1] + 1)
    elapsed = np.maximum(time - step - EDGE / 2, 0)
    vout = 0.5 - 0.8 * np.exp(-elapsed / 5e-9)
    rst = VDD - trapezoid(time, RELEASE, time[-1] + 1)
    write(HERE / "settle" / "settle.txt", {"time": time, "vout": vout, "p2": p2, "rst": rst})


def offset_case():
    # an alternating DAC swing of 0.1 V plus 0.25 x (-6 mV) a cycle, so offset_pct = 0.5
    cycles = 24
    starts = 100e-9 + PERIOD * np.arange(cycles)
    time = np.union1d(np.arange(0, starts[-1] + PERIOD, 10e-9),
                      np.concatenate([starts, starts + EDGE, starts + 50e-9, starts + 90e-9,
                                      starts + 90e-9 + EDGE]))
    p2 = sum(trapezoid(time, start, start + 90e-9) for start in starts)
    level, vertices = 0.0, [(0.0, 0.0)]
    for cycle, start in enumerate(starts):
        level += (0.1 if cycle % 2 == 0 else -0.1) + 0.25 * -6e-3
        vertices += [(start + EDGE, vertices[-1][1]), (start + 50e-9, level)]
    vout = np.interp(time, *zip(*vertices))
    rst = VDD - trapezoid(time, RELEASE, time[-1] + 1)
    write(HERE / "offset" / "offset.txt", {"time": time, "vout": vout, "p2": p2, "rst": rst})


if __name__ == "__main__":
    settle_case()
    offset_case()
