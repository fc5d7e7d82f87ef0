#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import charge_gain_after_release, post

# x1 differential of the deck (its .param dx)
DX = 0.1


def figures(wave, vdd):
    return {"c1": charge_gain_after_release(wave["time"], wave["va"], wave["vb"], wave["p2"],
                                            wave["rst"], vdd, DX)}


if __name__ == "__main__":
    sys.exit(post("integ2.txt", ["va", "vb", "p2", "rst"], figures))
