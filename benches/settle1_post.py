#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import post, settle_ns

if __name__ == "__main__":
    sys.exit(post("settle_ns", "settle.txt", settle_ns))
