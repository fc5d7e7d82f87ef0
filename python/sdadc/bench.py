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


def post(data_file, vectors, measure):
    """Print each figure of measure(wave, vdd), a dict, as 'name = value'; return the exit code."""
    try:
        vdd = number("SIGNOFF_VDD")
        wave = read_wrdata(Path(setting("SIGNOFF_DIR")) / data_file, vectors)
        figures = measure(wave, vdd)
    except (OSError, ValueError) as error:
        print(f"{data_file}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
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
