#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))

from sdadc import number, read_wrdata, setting, settle_ns


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--after", type=float, default=0.0,
                        help="take the first p2 rise after this time, in seconds")
    args = parser.parse_args()

    try:
        vdd = number("SIGNOFF_VDD")
        wave = read_wrdata(Path(setting("SIGNOFF_DIR")) / "settle.txt", ["vout", "p2"])
        value = settle_ns(wave["time"], wave["vout"], wave["p2"], vdd, start=args.after)
    except (OSError, ValueError) as error:
        print(f"settle1_post: {error}", file=sys.stderr)
        return 1

    print(f"settle_ns = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
