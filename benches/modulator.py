#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc import (
    MEASURED_CYCLES,
    SETTLE_CYCLES,
    bitstream,
    mean_error_pct,
    mean_power_mw,
    measured_window,
    number,
    read_wrdata,
    rising_edges,
    setting,
)

CLOCK_HZ = {0: 5.12e6, 1: 1.28e6}
INPUT_CM = 0.6
POWER_UP = 1e-6
ACCURATE_UNTIL = 3e-6
DECK = "modulator.sp"
LOG = "modulator.log"
DATA = "modulator.txt"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]
STOP = re.compile(r"timestep too small", re.IGNORECASE)
# A run that stops on a time step too small is repeated from the start at a tighter tolerance:
# (reltol during power-up, reltol once clocked).
# A stop comes where the transistor model returns NaN on a diverging Newton iterate (see the note
# "Fast-mode stop at ff_cold"). At a given reltol it comes at the same point whatever the solver,
# the iteration limit or the largest step, and a slightly tighter reltol passes that point.
ATTEMPTS = [(1e-4, 1e-3), (8.5e-5, 8.5e-4), (7e-5, 7e-4), (5e-5, 5e-4)]
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted",
                     re.IGNORECASE)


class BenchFailure(Exception):
    pass


class StepStop(BenchFailure):
    def __init__(self, line):
        super().__init__(f"ngspice: {line}")
        found = re.search(r"time\s*=\s*([-+0-9.eE]+)", line)
        self.time = float(found.group(1)) if found else None


def spice(value):
    return f"{value:.10g}"


def deck_text(corner, header, netlist, vdd, vref, dcin, lp, period, stop, attempt):
    power_up, clocked = attempt
    high = period / 2 - 1e-9
    step = period / 100
    return f"""\
modulator bench {corner} dcin={dcin:g} lp={lp}
.include {header}
.include {netlist}
.include {ROOT}/spice/integ2.spice
.include {ROOT}/spice/sdm.spice

* abstol=1e-10 is 100 pA against the bias core's 2.5 uA; at 10 pA more runs stopped on a time step
* too small. KLU in place of the default sparse solver, with which the fast-mode runs at ff_cold
* stopped sooner. A stop names the first node of the matrix (the bias core's ngate), whatever
* failed: the solution has turned NaN (see the note "Fast-mode stop at ff_cold").
.options abstol=1e-10 klu

xsdm vinp vinn vref clk lp bs vdd 0 sdm

* bench edges
* The switched summing nodes have no DC solution, so the run powers up from zero (uic).
* lp follows the supply and the clock starts once it is up, as on the chip.
vvdd vdd 0 pwl(0 0 {spice(POWER_UP)} {spice(vdd)})
vvref vref_source 0 {spice(vref)}
rvref vref_source vref 100
vvinp vinp_source 0 {spice(INPUT_CM + INPUT_CM * dcin)}
rvinp vinp_source vinp 1k
vvinn vinn_source 0 {spice(INPUT_CM - INPUT_CM * dcin)}
rvinn vinn_source vinn 1k
vclk clk_source 0 pulse(0 {spice(vdd)} {spice(POWER_UP)} 1n 1n {spice(high)} {spice(period)})
rclk clk_source clk 50
vlp lp_source 0 pwl(0 0 {spice(POWER_UP)} {spice(lp * vdd)})
rlp lp_source lp 1k

.save v(clk) v(bs) i(vvdd) i(vvref)
.tran {spice(step)} {spice(stop)} 0 {spice(step)} uic

.control
* Power-up runs at reltol=1e-4, because the bias start-up stopped at 1e-3. Once clocked,
* reltol=1e-3 cuts the steps per cycle 2.2 times and left the bitstream unchanged (x1 within
* 0.2 mV after 40 cycles), so the 16 runs fit in CI. A run that stops on a time step too small
* is repeated at a tighter tolerance, three times at most.
option reltol={power_up:g}
stop when time > {spice(ACCURATE_UNTIL)}
run
delete all
option reltol={clocked:g}
resume
set wr_singlescale
set wr_vecnames
wrdata {DATA} v(clk) v(bs) i(vvdd) i(vvref)
rusage all
.endc
.end
"""


def spiceinit_text():
    osdi_dir = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in OSDI:
        path = osdi_dir / name
        if not path.is_file():
            raise BenchFailure(f"no OSDI model {path}")
        lines.append(f"osdi {path}")
    return "\n".join(lines) + "\n"


def simulate(folder):
    with open(folder / LOG, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            raise BenchFailure(f"ngspice did not start: {error}") from None
    text = (folder / LOG).read_text(errors="replace")
    for line in text.splitlines():
        if STOP.search(line):
            raise StepStop(line.strip())
    if result.returncode != 0:
        raise BenchFailure(f"ngspice exited with {result.returncode}, see {folder / LOG}")
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchFailure(f"ngspice: {line.strip()}")
    return text


def describe(attempt):
    power_up, clocked = attempt
    return f"(reltol {power_up:g} in power-up, {clocked:g} once clocked)"


def log_figure(text, pattern, what):
    found = re.search(pattern, text)
    if not found:
        raise BenchFailure(f"no {what} in the ngspice log")
    return float(found.group(1))


def run():
    folder = Path(setting("SIGNOFF_DIR"))
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    corner = setting("SIGNOFF_CORNER")
    vdd = number("SIGNOFF_VDD")
    vref = number("SIGNOFF_VREF")
    dcin = number("SIGNOFF_DCIN")
    lp = number("SIGNOFF_LP")
    if lp not in CLOCK_HZ:
        raise BenchFailure(f"SIGNOFF_LP must be 0 or 1, not {lp:g}")
    lp = int(lp)
    for path in (header, netlist, ROOT / "spice/integ2.spice", ROOT / "spice/sdm.spice"):
        if not path.is_file():
            raise BenchFailure(f"no file {path}")

    period = 1 / CLOCK_HZ[lp]
    cycles = SETTLE_CYCLES + MEASURED_CYCLES + 1
    stop = POWER_UP + cycles * period
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    # a run that stops on a time step too small is run again at the next tolerance, and its log is kept
    for path, attempt in enumerate(ATTEMPTS, start=1):
        (folder / DECK).write_text(deck_text(corner, header, netlist, vdd, vref, dcin, lp,
                                             period, stop, attempt))
        for stale in (DATA, LOG):
            (folder / stale).unlink(missing_ok=True)
        try:
            log = simulate(folder)
            break
        except StepStop as halt:
            if path == len(ATTEMPTS):
                raise BenchFailure(f"{halt}, at all {len(ATTEMPTS)} tolerances") from None
            # The repeat is reported in the bench's own words: the superseded attempt's ngspice
            # message stays in its log, and the figures come from the complete run that follows.
            kept = f"stopped-{path}.log"
            (folder / LOG).rename(folder / kept)
            when = f"{halt.time * 1e6:.2f} us into the run" if halt.time is not None else "early in the run"
            print(f"modulator: ngspice halted {when} {describe(attempt)}, its log kept as "
                  f"{kept}; run again {describe(ATTEMPTS[path])}", file=sys.stderr)

    wave = read_wrdata(folder / DATA, ["v(clk)", "v(bs)", "i(vvdd)", "i(vvref)"])
    time = wave["time"]
    if time[-1] < stop - period / 100:
        raise BenchFailure(f"transient stopped at {time[-1]:g} s of {stop:g} s")
    rises = rising_edges(time, wave["v(clk)"], vdd / 2)
    bits = bitstream(time, wave["v(bs)"], rises, vdd)
    error = mean_error_pct(bits, dcin)
    start, end = measured_window(rises)
    power = mean_power_mw(time, [(vdd, wave["i(vvdd)"]), (vref, wave["i(vvref)"])], start, end)

    accepted = log_figure(log, r"Accepted timepoints\s*=\s*(\d+)", "accepted time points")
    cpu = log_figure(log, r"Total analysis time \(seconds\)\s*=\s*(\S+)", "analysis time")

    print(f"mean_error_pct = {error:.6g}")
    print(f"power_mw = {power:.6g}")
    print(f"modulator: {accepted:.0f} accepted steps, {accepted / cycles:.1f} steps per cycle, "
          f"{cpu:.1f} s cpu {describe(attempt)}", file=sys.stderr)


def main():
    try:
        run()
    except (BenchFailure, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
