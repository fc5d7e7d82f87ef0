#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import number, offset_pct, read_wrdata, setting


def main():
    try:
        vdd = number("SIGNOFF_VDD")
        wave = read_wrdata(Path(setting("SIGNOFF_DIR")) / "offset.txt", ["vout", "p2"])
        value = offset_pct(wave["time"], wave["vout"], wave["p2"], vdd)
    except (OSError, ValueError) as error:
        print(f"offset_post: {error}", file=sys.stderr)
        return 1

    print(f"offset_pct = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
