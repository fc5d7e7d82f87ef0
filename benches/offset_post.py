#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import offset_pct, post

if __name__ == "__main__":
    sys.exit(post("offset_pct", "offset.txt", offset_pct))
