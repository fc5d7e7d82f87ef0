#!/usr/bin/env python3
"""Writes doc/characteristics.rst, the datasheet's table of electrical characteristics, from a sign-off run.

    python3 doc/characteristics.py RUN_NAME SDADC_FOLDER INTEG1_FOLDER

SDADC_FOLDER and INTEG1_FOLDER are the folders that `signoff run` filled for the two
configurations (build/signoff/sdadc and build/signoff/integ1); RUN_NAME names that run in the
table. Each row gives the typical corner and, where another corner is worse, the worst one, with
the limit from the locked limits files. The model's extra figures come from the model bench's
own output at each corner.
"""
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "doc" / "characteristics.rst"
# the locked limits, then the rows of the project's own
LIMITS = [ROOT / "signoff" / "sdadc.limits.toml", ROOT / "signoff" / "integ1.limits.toml",
          ROOT / "signoff" / "sdadc.toml"]
MODE = {"0": "fast", "1": "low power"}
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")

# (parameter, row or model figure, source, mode); mode None takes both modes
ROWS = [
    ("SNDR at -3 dBFS, bin 37", "sndr_fast", "model", "0"),
    ("SNDR at -3 dBFS, bin 37", "sndr_lp", "model", "1"),
    ("SNDR at -3 dBFS, bin 83 (0.32 of the band)", "model:sndr_fast_bin83_db", "model", "0"),
    ("SNDR at -3 dBFS, bin 85", "model:sndr_fast_bin85_db", "model", "0"),
    ("SNDR that 190 of 200 capacitor-mismatch draws reach, worse mode", "sndr_mismatch", "model", None),
    ("In-band quantization noise, noiseless loop at bin 37", "model:inband_quantization_fs2", "model", "0"),
    ("In-band kT/C noise of integ1 (estimate)", "model:inband_ktc_fs2", "model", "0"),
    ("In-band OTA1 noise, thermal and flicker (estimate from .noise)", "model:inband_ota_fs2", "model",
     "0"),
    ("OTA1 input pair gamma, .noise against 4kT gm", "model:gamma_ota1", "model", "0"),
    ("Model against transistors, weighted bitstream mean", "model_agreement", "extracted", None),
    ("Model against transistors, offset part (half the sum of the signed gaps at ±0.5 FS)",
     "split:offset", "extracted", None),
    ("Model against transistors, gain part (half the difference of the signed gaps)", "split:gain",
     "extracted", None),
    ("Bitstream mean error at ±0.5 FS", "dc_mean", "extracted", None),
    ("Input offset, worst of 16 mismatch samples", "offset", "extracted", None),
    ("Input offset, signed mean of the 16 samples (systematic)", "offset_mean", "extracted", None),
    ("Power, fast mode", "power_fast", "extracted", "0"),
    ("Power, low-power mode", "power_lp", "extracted", "1"),
    ("integ1 settling to 0.05% of a full-scale step", "settle_fast", "extracted", "0"),
    ("integ1 settling to 0.05% of a full-scale step", "settle_lp", "extracted", "1"),
    ("OTA1 DC gain", "ota1_gain", "schematic", None),
    ("OTA2 DC gain", "ota2_gain", "schematic", None),
    ("OTA1 phase margin, lower of the p1 and p2 networks", "ota1_pm", "schematic", None),
    ("OTA2 phase margin, lower of the p1 and p2 networks", "ota2_pm", "schematic", None),
    ("CMFB1 phase margin, capacitors in hold", "cmfb1_pm", "schematic", None),
    ("CMFB2 phase margin, capacitors in hold", "cmfb2_pm", "schematic", None),
    ("VCMI buffer phase margin, its decoupling alone", "vcmi_buffer_pm", "schematic", None),
    ("VCMO buffer phase margin, its decoupling alone", "vcmo_buffer_pm", "schematic", None),
    ("integ2 charge gain c1 (0.5 by design)", "integ2_c1", "schematic", None),
    ("Reference and summing nodes in band after the supply ramp (not met; the whole record, a lower "
     "bound)", "ref_settle", "extracted", None),
    ("Start-up after vdd at 90%, 10 us and 1 ms ramps", "startup", "schematic", None),
    ("Decimator words that differ from the reference", "decimator_bench", "RTL", None),
    ("Cycles after reset with an unknown output bit", "decimator_reset", "RTL", None),
    ("Worst setup or hold slack, slow and fast libraries", "decimator_slack", "routed", None),
    ("Routing, DRC and antenna violations", "decimator_violations", "routed", None),
]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")


def limits():
    found = {}
    for path in LIMITS:
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            found[spec["name"]] = spec
    return found


def entries(folders):
    """(row, corner, mode, value, unit) of every run in the folders' values.csv."""
    rows = []
    for folder in folders:
        with open(folder / "spec" / "values.csv", newline="") as handle:
            for record in csv.DictReader(handle):
                where = record["where"].split()
                mode = next((part[3:] for part in where if part.startswith("lp=")), None)
                rows.append((record["row"], where[0].rstrip(","), mode, float(record["value"]),
                             record["unit"]))
    return rows


def model_figures(folder, name):
    """(corner, value) of one printed figure of the model bench at every corner."""
    values = []
    for corner in CORNERS:
        log = folder / "spec" / "model" / corner / "command.log"
        if not log.is_file():
            raise SystemExit(f"no {log}")
        for line in log.read_text().splitlines():
            found = FIGURE.match(line.strip())
            if found and found.group(1) == name:
                values.append((corner, float(found.group(2))))
    if len(values) != len(CORNERS):
        raise SystemExit(f"{name}: {len(values)} of {len(CORNERS)} corners in the model's output")
    return values


def gap_split(folder, part):
    """(corner, mode, value) of the offset or gain part of the transistors' signed model gap.

    The signed gaps g at +0.5 and -0.5 FS split into an offset (g+ + g-) / 2 and a gain part
    (g+ - g-) / 2, both in % FS.
    """
    values = []
    for corner in CORNERS:
        for mode in MODE:
            gaps = {}
            for dcin in ("0.5", "-0.5"):
                log = folder / "spec" / "modulator" / f"{corner}_dcin_{dcin}_lp_{mode}" / "command.log"
                if not log.is_file():
                    raise SystemExit(f"no {log}")
                for line in log.read_text().splitlines():
                    found = FIGURE.match(line.strip())
                    if found and found.group(1) == "model_gap_signed_pct":
                        gaps[dcin] = float(found.group(2))
                if dcin not in gaps:
                    raise SystemExit(f"no model_gap_signed_pct in {log}")
            sign = 1 if part == "offset" else -1
            values.append((corner, mode, (gaps["0.5"] + sign * gaps["-0.5"]) / 2))
    return values


def number(value):
    return f"{value:.3g}" if abs(value) < 0.01 or abs(value) >= 1e4 else f"{value:.4g}"


def table(run, sdadc, integ1):
    bounds = limits()
    found = entries([sdadc, integ1])
    lines = [f".. Generated by doc/characteristics.py from the run {run}; do not edit by hand.", "",
             ".. list-table::", "   :header-rows: 1", "   :widths: 36 18 9 10 8 10 9", "",
             "   * - Parameter", "     - Corner, mode", "     - Value", "     - Limit", "     - Unit",
             "     - Source", "     - Run"]
    for label, name, source, mode in ROWS:
        if name.startswith("split:"):
            values = gap_split(sdadc, name[len("split:"):])
            spec = {}
            unit = "% FS"
            pick = lambda entries, key: max(entries, key=lambda entry: abs(key(entry)))
        elif name.startswith("model:"):
            figure = name[len("model:"):]
            values = [(corner, mode, value) for corner, value in model_figures(sdadc, figure)]
            spec = {}
            unit = "dB" if figure.endswith("_db") else "FS²" if figure.endswith("_fs2") else ""
            # the worse SNDR is the lower, the worse noise power or gamma the higher
            pick = min if figure.endswith("_db") else max
        else:
            spec = bounds[name]
            values = [(corner, run_mode, value) for row, corner, run_mode, value, _ in found
                      if row == name and (mode is None or run_mode in (mode, None))]
            unit = spec.get("unit", "")
            if not values:
                raise SystemExit(f"{name}: no value in the run")
            if "min" in spec and "max" in spec:
                # a window: the worse value is the one farther from its centre
                centre = (spec["min"] + spec["max"]) / 2
                pick = lambda entries, key: max(entries, key=lambda entry: abs(key(entry) - centre))
            else:
                pick = min if "min" in spec else max
        limit = (f"{spec['min']:g} to {spec['max']:g}" if "min" in spec and "max" in spec
                 else f"≥ {spec['min']:g}" if "min" in spec else f"≤ {spec['max']:g}" if "max" in spec
                 else "")
        typical = [entry for entry in values if entry[0] == "tt"]
        shown = []
        if typical:
            shown.append(("tt", pick(typical, key=lambda entry: entry[2])))
        worst = pick(values, key=lambda entry: entry[2])
        if not typical or worst[0] != "tt":
            shown.append(("worst", worst))
        for tag, (corner, run_mode, value) in shown:
            where = corner if tag == "tt" else f"worst, {corner}"
            if source in ("RTL", "routed"):
                where = "no process corner"
            if run_mode is not None and len({entry[1] for entry in values}) > 1 or mode is not None:
                where += f", {MODE[run_mode or mode]}"
            lines += [f"   * - {label}", f"     - {where}", f"     - {number(value)}",
                      f"     - {limit}", f"     - {unit}", f"     - {source}", f"     - {run}"]
    return "\n".join(lines) + "\n"


def main():
    if len(sys.argv) != 4:
        raise SystemExit(__doc__)
    run, sdadc, integ1 = sys.argv[1], Path(sys.argv[2]), Path(sys.argv[3])
    OUT.write_text(table(run, sdadc, integ1))
    print(f"wrote {OUT}")


if __name__ == "__main__":
    main()
