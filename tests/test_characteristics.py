"""The datasheet's table generator picks the typical and the worst value of each row."""
from pathlib import Path

import pytest
from bench_module import load_script

ROOT = Path(__file__).resolve().parent.parent


def generator():
    return load_script(ROOT / "doc" / "characteristics.py", "characteristics")


def run_folder(tmp_path, rows, model):
    sdadc = tmp_path / "sdadc"
    (sdadc / "spec").mkdir(parents=True)
    (sdadc / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},x,schematic\n"
                                                    for row, where, value in rows))
    integ1 = tmp_path / "integ1" / "spec"
    integ1.mkdir(parents=True, exist_ok=True)
    (integ1 / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner, text in model.items():
        folder = sdadc / "spec" / "model" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return sdadc


def test_rows_show_typical_and_worst(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module, "ROWS", [("Gain", "ota1_gain", "schematic", None),
                                         ("Power", "power_fast", "extracted", "0"),
                                         ("Bin 83", "model:sndr_fast_bin83_db", "model", "0"),
                                         ("kT/C", "model:inband_ktc_fs2", "model", "0")])
    rows = [("ota1_gain", "tt lp=0", 73.0), ("ota1_gain", "ss_hot lp=1", 71.5),
            ("ota1_gain", "ff_cold lp=0", 74.0), ("power_fast", "tt dcin=0.5 lp=0", 1.3),
            ("power_fast", "tt dcin=-0.5 lp=0", 1.35)]
    logs = {corner: f"sndr_fast_bin83_db = {value}\ninband_ktc_fs2 = {power}\n"
            for corner, value, power in [("tt", 78.9, 1e-10), ("ss_cold", 77.6, 3e-10),
                                         ("ss_hot", 78.1, 2e-10), ("ff_cold", 79.0, 1e-10)]}
    text = module.table("CI abc", run_folder(tmp_path, rows, logs), tmp_path / "integ1")
    entries = [[cell.strip() for cell in block.split("\n     - ")]
               for block in text.split("   * - ")[2:]]
    assert entries[0][:4] == ["Gain", "tt, low power", "73", "≥ 60"] or \
        entries[0][:3] == ["Gain", "tt, fast", "73"]
    assert entries[1][1:3] == ["worst, ss_hot, low power", "71.5"]
    assert [entry[1:3] for entry in entries[2:3]] == [["tt, fast", "1.35"]]
    assert entries[3][1:3] == ["tt, fast", "78.9"]
    assert entries[4][1:3] == ["worst, ss_cold, fast", "77.6"]
    assert entries[6][1:3] == ["worst, ss_cold, fast", "3e-10"]
    assert all(entry[-1] == "CI abc" for entry in entries)


def test_missing_corner_or_row_fails(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module, "ROWS", [("Bin 83", "model:sndr_fast_bin83_db", "model", "0")])
    folder = run_folder(tmp_path, [], {"tt": "sndr_fast_bin83_db = 78\n"})
    with pytest.raises(SystemExit):
        module.table("CI abc", folder, tmp_path / "integ1")
    monkeypatch.setattr(module, "ROWS", [("Gain", "ota1_gain", "schematic", None)])
    with pytest.raises(SystemExit):
        module.table("CI abc", folder, tmp_path / "integ1")


def test_model_gap_splits_into_offset_and_gain(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module, "ROWS", [("Offset", "split:offset", "extracted", None),
                                         ("Gain", "split:gain", "extracted", None)])
    sdadc = run_folder(tmp_path, [], {})
    for corner in module.CORNERS:
        for mode in ("0", "1"):
            for dcin, gap in (("0.5", 0.3), ("-0.5", -0.1)):
                if corner == "ss_hot" and mode == "1":
                    gap *= 2
                folder = sdadc / "spec" / "modulator" / f"{corner}_dcin_{dcin}_lp_{mode}"
                folder.mkdir(parents=True)
                (folder / "command.log").write_text(f"model_gap_pct = {abs(gap)}\n"
                                                    f"model_gap_signed_pct = {gap}\n")
    text = module.table("CI abc", sdadc, tmp_path / "integ1")
    entries = [[cell.strip() for cell in block.split("\n     - ")]
               for block in text.split("   * - ")[2:]]
    assert entries[0][1:3] == ["tt, fast", "0.1"]
    assert entries[1][1:3] == ["worst, ss_hot, low power", "0.2"]
    assert entries[2][1:3] == ["tt, fast", "0.2"]
    assert entries[3][1:3] == ["worst, ss_hot, low power", "0.4"]


def test_missing_signed_gap_fails(tmp_path, monkeypatch):
    module = generator()
    monkeypatch.setattr(module, "ROWS", [("Offset", "split:offset", "extracted", None)])
    with pytest.raises(SystemExit):
        module.table("CI abc", run_folder(tmp_path, [], {}), tmp_path / "integ1")
