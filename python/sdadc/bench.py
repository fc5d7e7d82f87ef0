import os
import sys
import tempfile
from pathlib import Path

from .waveform import read_wrdata


class BenchError(ValueError):
    pass


def setting(name):
    value = os.environ.get(name, "").strip()
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def number(name):
    text = setting(name)
    try:
        return float(text)
    except ValueError:
        raise BenchError(f"{name} is not a number: {text!r}") from None


def post(figure, data_file, measure):
    """Print 'figure = value' from a deck's vout and p2 record; return the exit code."""
    try:
        vdd = number("SIGNOFF_VDD")
        wave = read_wrdata(Path(setting("SIGNOFF_DIR")) / data_file, ["vout", "p2"])
        value = measure(wave["time"], wave["vout"], wave["p2"], vdd)
    except (OSError, ValueError) as error:
        print(f"{figure}: {error}", file=sys.stderr)
        return 1

    print(f"{figure} = {value:.6g}")
    return 0


def run_in_folder(run, name, failures):
    """Call run(folder) in $SIGNOFF_DIR, or in a temporary folder outside the sign-off; return the exit code."""
    try:
        if os.environ.get("SIGNOFF_DIR"):
            run(Path(os.environ["SIGNOFF_DIR"]))
        else:
            with tempfile.TemporaryDirectory(prefix=f"{name}-") as folder:
                run(Path(folder))
    except failures as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0
