#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import FULL_SCALE, offset_after_release_v, post


def figures(wave, vdd):
    offset = offset_after_release_v(wave["time"], wave["vout"], wave["p2"], wave["rst"], vdd)
    percent = offset / FULL_SCALE * 100
    return {"offset_pct": abs(percent), "offset_signed_pct": percent}


if __name__ == "__main__":
    sys.exit(post("offset.txt", ["vout", "p2", "rst"], figures))
