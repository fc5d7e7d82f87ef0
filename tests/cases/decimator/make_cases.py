"""Writes the bitstream cases of the decimator bench into this folder (python3 tests/cases/decimator/make_cases.py)."""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent.parent / "python"))

from sdadc.decimator import RATIO, write_case  # noqa: E402
from sdadc.model import simulate  # noqa: E402

CLOCKS = 32 * RATIO
SINE_AMPLITUDE = 10 ** (-3 / 20)
SINE_PERIOD = 16 * RATIO


def main():
    n = np.arange(CLOCKS)
    cases = {
        "ones": (np.ones(CLOCKS), "a run of ones"),
        "zeros": (np.zeros(CLOCKS), "a run of zeros"),
        "alternating": (n % 2, "alternating bits, 0 first"),
        "half_scale": (simulate(np.full(CLOCKS, 0.5)), "ideal modulator model at +0.5 FS"),
        "sine": (simulate(SINE_AMPLITUDE * np.sin(2 * np.pi * n / SINE_PERIOD)),
                 f"ideal modulator model, -3 dBFS sine with a period of {SINE_PERIOD} clocks"),
    }
    for name, (bits, title) in cases.items():
        write_case(HERE / f"{name}.txt", bits, f"{title}, {CLOCKS} clocks, written by make_cases.py")


if __name__ == "__main__":
    main()
