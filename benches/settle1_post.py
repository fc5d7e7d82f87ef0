#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import post, settle_after_release_ns


def figures(wave, vdd):
    return {"settle_ns": settle_after_release_ns(wave["time"], wave["vout"], wave["p2"],
                                                 wave["rst"], vdd)}


if __name__ == "__main__":
    sys.exit(post("settle.txt", ["vout", "p2", "rst"], figures))
