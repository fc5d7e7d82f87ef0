#!/usr/bin/env python3
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc import (
    MEASURED_CYCLES,
    SETTLE_CYCLES,
    mean_error_pct,
    mean_power_mw,
    measured_window,
    number,
    read_wrdata,
    reference_settle_us,
    rising_edges,
    setting,
)
from sdadc.blocks import (
    BlockError,
    Corner,
    Runner,
    circuit_for_mode,
    loop_capacitors,
    spiceinit_text,
)
from sdadc.measure import (
    captured_bits,
    model_gap_pct,
    model_gap_signed_pct,
    register_disagreements,
)
from sdadc.model import ModelError
from sdadc.model import run as run_model
from sdadc.netlist import NetlistError, deck_transistors, subcircuits

CLOCK_HZ = {0: 5.12e6, 1: 1.28e6}
INPUT_CM = 0.6
POWER_UP = 1e-6
ACCURATE_UNTIL = 3e-6
DECK = "modulator.sp"
SEGMENT = "segment-{}"
SNAPSHOT = "snapshot-{}.bin"
STOP = re.compile(r"timestep too small", re.IGNORECASE)
SAVED = re.compile(r"^modulator checkpoint (\d+)$", re.MULTILINE)
# Once clocked the run saves ngspice's state (snsave) every CHECKPOINT_CYCLES clock cycles. The
# halts come where the transistor model returns NaN on a Newton try that diverged from ngspice's
# predicted first iterate, on a long step after a node bent sharply (see the note "Fast-mode stop
# at ff_cold"). A run that halts goes on from the last save before its last accepted point
# (snload). A reloaded run can take the saved path again, so a breakpoint (a stop) goes after
# that point at SPLITS of the step that led to it: the next step, which failed, ends there and the
# prediction spans a shorter time. A halt at the same point again takes the next, smaller split.
# When the splits are spent, after twice as many reloads as a run has saves, or on a halt in
# power-up, the run is repeated from the start at a tighter tolerance:
# (reltol during power-up, reltol once clocked).
CHECKPOINT_CYCLES = 8
SPLITS = (1 / 2, 1 / 4, 1 / 8)
ATTEMPTS = [(1e-4, 1e-3), (8.5e-5, 8.5e-4), (7e-5, 7e-4), (5e-5, 5e-4)]
# ngspice's own errors, and snload's complaints about a saved state that does not fit the circuit
FAILURE = re.compile(r"^\s*(error|fatal)|simulation\(s\) aborted|unable to read|but got -?\d+ for "
                     r"|size for vector", re.IGNORECASE)
VECTORS = ["v(clk)", "v(bs)", "v(dclk)", "v(bs_core)", "v(q)", "i(vvdd)", "i(vvref)",
           "v(xsdm.vcmi)", "v(xsdm.vcmo)", "v(xsdm.xint1.sump)", "v(xsdm.xint1.sumn)",
           "v(xsdm.xint2.sump)", "v(xsdm.xint2.sumn)"]
SUMMING = [("v(xsdm.xint1.sump)", "v(xsdm.xint1.sumn)"),
           ("v(xsdm.xint2.sump)", "v(xsdm.xint2.sumn)")]
BENCH_R = "bench_r"
STDCELL = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BITSTREAM = "bitstream.txt"


class BenchFailure(Exception):
    pass


class StepStop(BenchFailure):
    def __init__(self, line, saved):
        super().__init__(f"ngspice: {line}")
        found = re.search(r"time\s*=\s*([-+0-9.eE]+)", line)
        self.time = float(found.group(1)) if found else None
        self.saved = saved


def spice(value):
    return f"{value:.10g}"


def stdcell_library():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / STDCELL


def transistors(folder):
    """Transistor instances of the deck in folder, read through its included netlists."""
    deck = (folder / DECK).read_text()
    library = {}
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            library.update(subcircuits(Path(words[1]).read_text()))
    return deck_transistors(deck, library)


def deck_text(corner, header, netlist, vdd, vref, vddd, dcin, lp, period, stop):
    high = period / 2 - 1e-9
    step = period / 100
    return f"""\
modulator bench {corner} dcin={dcin:g} lp={lp}
.include {header}
.include {netlist}
.include {ROOT}/spice/integ2.spice
.include {ROOT}/spice/sdm.spice
.include {ROOT}/spice/ls_down.spice
.include {stdcell_library()}

* abstol=1e-10 is 100 pA against the bias core's 2.5 uA; at 10 pA more runs stopped on a time step
* too small. The default sparse solver: ngspice reloads a saved state (snload) into a sparse
* matrix, and a state saved with KLU crashed it.
.options abstol=1e-10

xsdm vinp vinn vref clk lp bs vdd 0 sdm

* core side: level shifter and the decimator's input flip-flop
xls bs vddd bs_core 0 ls_down
xflop q q_n dclk bs_core vddd vddd 0 sg13g2_dfrbp_1

* bench edges
* The switched summing nodes have no DC solution, so the run powers up from zero (uic).
* lp follows the supply and the clock starts once it is up, as on the chip.
vvdd vdd 0 pwl(0 0 {spice(POWER_UP)} {spice(vdd)})
vvref vref_source 0 {spice(vref)}
rvref vref_source vref {BENCH_R} r=100
vvinp vinp_source 0 {spice(INPUT_CM + INPUT_CM * dcin)}
rvinp vinp_source vinp {BENCH_R} r=1k
vvinn vinn_source 0 {spice(INPUT_CM - INPUT_CM * dcin)}
rvinn vinn_source vinn {BENCH_R} r=1k
vclk clk_source 0 pulse(0 {spice(vdd)} {spice(POWER_UP)} 1n 1n {spice(high)} {spice(period)})
rclk clk_source clk {BENCH_R} r=50
vlp lp_source 0 pwl(0 0 {spice(POWER_UP)} {spice(lp * vdd)})
rlp lp_source lp {BENCH_R} r=1k

* core supply and decimator clock, in phase with clk
vvddd vddd_source 0 pwl(0 0 {spice(POWER_UP)} {spice(vddd)})
rvddd vddd_source vddd {BENCH_R} r=10
vdclk dclk_source 0 pulse(0 {spice(vddd)} {spice(POWER_UP)} 1n 1n {spice(high)} {spice(period)})
rdclk dclk_source dclk {BENCH_R} r=50
* The bench resistors have a model of their own, with no temperature coefficient, so that a
* reloaded run can re-temper every device (see script_text).
.model {BENCH_R} r

.save {" ".join(VECTORS)}
.tran {spice(step)} {spice(stop)} 0 {spice(step)} uic
.end
"""


def checkpoint_times(period, stop):
    """Times of the state saves: one cycle after the switch of tolerance, then every
    CHECKPOINT_CYCLES cycles.

    A reltol set by `option` reaches the saved state only once the run has resumed with it, so the
    first save comes a cycle after the switch rather than at it.
    """
    times = [ACCURATE_UNTIL + period]
    at = ACCURATE_UNTIL + CHECKPOINT_CYCLES * period
    while at < stop - CHECKPOINT_CYCLES * period / 2:
        times.append(at)
        at += CHECKPOINT_CYCLES * period
    return times


def saved_vectors(folder):
    """The vectors that the deck in folder saves, which every segment writes."""
    for line in (folder / DECK).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == ".save":
            return words[1:]
    raise BenchFailure(f"{folder / DECK} saves no vectors")


def guard(until, data, vectors):
    # ngspice goes on with the script after a halt, so every leg checks that it reached its end
    return f"""\
let tlast = time[length(time) - 1]
if tlast < {spice(until)}
  echo modulator halted
  wrdata {data} {" ".join(vectors)}
  rusage all
  quit
end
"""


def script_text(folder, segment, start, attempt, times, stop, period, breakpoint=None):
    """ngspice commands of one segment: from zero (start None) or from saved state number start,
    with an extra stop at breakpoint (a time, or None)."""
    power_up, clocked = attempt
    data = folder / (SEGMENT.format(segment) + ".txt")
    vectors = saved_vectors(folder)
    lines = ["set wr_singlescale", "set wr_vecnames"]
    if start is None:
        # Power-up runs at reltol=1e-4, because the bias start-up stopped at 1e-3. Once clocked,
        # reltol=1e-3 cuts the steps per cycle 2.2 times and left the bitstream unchanged (x1
        # within 0.2 mV after 40 cycles), so the 16 runs fit in CI.
        lines += [f"source {folder / DECK}", f"option reltol={power_up:g}",
                  f"stop when time > {spice(ACCURATE_UNTIL)}", "run", "delete all",
                  guard(ACCURATE_UNTIL, data, vectors), f"option reltol={clocked:g}"]
        first = 0
    else:
        # The saved state carries the tolerances of the run that saved it. snload tempers the
        # devices at 27 C before it loads the saved temperature; altering a model (here to the
        # value it has) makes ngspice temper every device again at the corner's temperature.
        lines += [f"snload {folder / DECK} {folder / SNAPSHOT.format(start)}",
                  f"altermod {BENCH_R} tc1=0"]
        first = start + 1
    events = [(times[save], save) for save in range(first, len(times))]
    if breakpoint is not None:
        events.append((breakpoint, None))
    for at, save in sorted(events):
        lines += [f"stop when time > {spice(at)}", "resume", "delete all", guard(at, data, vectors)]
        if save is not None:
            lines += [f"snsave {folder / SNAPSHOT.format(save)}",
                      f"echo modulator checkpoint {save}"]
    lines += ["resume", guard(stop - period / 100, data, vectors),
              f"wrdata {data} {' '.join(vectors)}", "rusage all", "quit"]
    return "\n".join(lines) + "\n"


def simulate(folder, segment):
    """Run one segment's script; return its log, or raise StepStop with the states it saved."""
    name = SEGMENT.format(segment)
    log_path = folder / (name + ".log")
    with open(folder / (name + ".cmd")) as commands, open(log_path, "w") as log:
        try:
            result = subprocess.run(["ngspice", "-p"], cwd=folder, stdin=commands, stdout=log,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchFailure(f"ngspice did not start: {error}") from None
    text = log_path.read_text(errors="replace")
    saved = [int(found) for found in SAVED.findall(text)]
    for line in text.splitlines():
        if STOP.search(line):
            raise StepStop(line.strip(), saved)
    if result.returncode != 0:
        raise BenchFailure(f"ngspice exited with {result.returncode}, see {log_path}")
    for line in text.splitlines():
        if FAILURE.search(line) or line.strip() == "modulator halted":
            raise BenchFailure(f"ngspice: {line.strip()}, see {log_path}")
    return text


def describe(attempt):
    power_up, clocked = attempt
    return f"(reltol {power_up:g} in power-up, {clocked:g} once clocked)"


def log_figure(text, pattern, what):
    found = re.search(pattern, text)
    if not found:
        raise BenchFailure(f"no {what} in the ngspice log")
    return float(found.group(1))


def last_step(folder, segment):
    """The last accepted point of a halted segment and the step that led to it, or None."""
    try:
        time = read_wrdata(folder / (SEGMENT.format(segment) + ".txt"), [])["time"]
    except (OSError, ValueError):
        return None
    earlier = time[time < time[-1]]
    if not len(earlier):
        return None
    return float(time[-1]), float(time[-1] - earlier[-1])


def simulate_attempt(folder, attempt, times, stop, period):
    """Segments of one tolerance, each going on from a saved state after a halt.

    Returns the complete chain of segments as (segment number, time of the state it started from)
    and the log of its last segment, or raises StepStop when the tolerance has to be tightened.
    """
    segments = {}      # segment number -> (parent segment, saved state it started from)
    saver = {}         # saved state number -> segment that holds it now
    splits = {}        # last accepted point before a halt, in ps -> splits used on it
    segment, start, breakpoint = 1, None, None
    while True:
        (folder / (SEGMENT.format(segment) + ".cmd")).write_text(
            script_text(folder, segment, start, attempt, times, stop, period, breakpoint))
        segments[segment] = (saver.get(start), start)
        try:
            log = simulate(folder, segment)
            break
        except StepStop as halt:
            for save in halt.saved:
                saver[save] = segment
            # ngspice reports the time of its last, vanishing try; the step that failed first
            # began at the last accepted point and was at most twice the step before it
            point = last_step(folder, segment)
            halt.when = (f"{halt.time * 1e6:.4f} us into the run" if halt.time is not None
                         else "in the run")
            if point is None:
                raise
            last, step = point
            key = round(last * 1e12)
            used = splits.get(key, 0)
            usable = [save for save in saver if times[save] < last]
            if not usable or used == len(SPLITS) or segment > 2 * len(times):
                raise
            splits[key] = used + 1
            start = max(usable)
            # the states saved after the one reloaded belong to the abandoned path
            for save in [save for save in saver if save > start]:
                del saver[save]
            breakpoint = last + SPLITS[used] * step
            print(f"modulator: ngspice halted {halt.when} {describe(attempt)}, its log kept as "
                  f"{SEGMENT.format(segment)}.log; going on from the state saved at "
                  f"{times[start] * 1e6:.2f} us with a breakpoint {SPLITS[used]:g} of the last "
                  f"step ({step * 1e9:.3g} ns) after the last accepted point, {last * 1e6:.6f} us",
                  file=sys.stderr)
            segment += 1
    chain = []
    while segment is not None:
        parent, start = segments[segment]
        chain.append((segment, times[start] if start is not None else 0.0))
        segment = parent
    return list(reversed(chain)), log


def joined_wave(folder, chain):
    """The waveform of a chain of segments, each taken up to the first point of the next one."""
    vectors = saved_vectors(folder)
    waves = [read_wrdata(folder / (SEGMENT.format(segment) + ".txt"), vectors)
             for segment, _ in chain]
    parts = []
    for index, wave in enumerate(waves):
        keep = wave["time"] >= 0
        if index + 1 < len(waves):
            keep &= wave["time"] < waves[index + 1]["time"][0]
        parts.append({name: values[keep] for name, values in wave.items()})
    return {name: np.concatenate([part[name] for part in parts]) for name in parts[0]}


def core_bits(wave, vddd):
    """Bits that the decimator takes from bs_core at its capture edges.

    The run fails unless the decimator's input flip-flop holds every one of them.
    """
    time = wave["time"]
    bits = captured_bits(time, wave["v(dclk)"], wave["v(bs_core)"], vddd / 2)
    wrong = register_disagreements(time, wave["v(dclk)"], wave["v(q)"], bits, vddd / 2)
    if wrong:
        raise BenchFailure(f"the decimator's input flip-flop disagrees with bs_core after "
                           f"{wrong} of {len(bits)} capture edges")
    return bits


def write_bitstream(path, bits):
    """The measured cycles' bits as the decimator takes them, one 0 or 1 a line."""
    measured = bits[SETTLE_CYCLES:SETTLE_CYCLES + MEASURED_CYCLES]
    if len(measured) != MEASURED_CYCLES:
        raise BenchFailure(f"{len(measured)} measured bits, {MEASURED_CYCLES} expected")
    path.write_text("".join("1\n" if bit > 0 else "0\n" for bit in measured))


def model_bits(folder, corner, lp, dcin):
    """Noiseless model bitstream from a zero state and the CPU time of each block run.

    The circuit comes from block runs of this corner and mode, with the bench's own header
    and netlist.
    """
    runner = Runner(folder / "model", corner)
    _, _, fixed = loop_capacitors(corner.netlist)
    fixed.update(temp=corner.temp, vref=corner.vref)
    circuit, _, notes = circuit_for_mode(runner, lp, fixed, noise=False)
    for note in notes:
        print(f"modulator: model: {note}", file=sys.stderr)
    inputs = np.full(SETTLE_CYCLES + MEASURED_CYCLES, dcin)
    return run_model(inputs, circuit, noise=False)[0], runner.cpu


def run():
    folder = Path(setting("SIGNOFF_DIR")).resolve()
    header = Path(setting("SIGNOFF_HEADER")).resolve()
    netlist = Path(setting("SIGNOFF_NETLIST")).resolve()
    corner = setting("SIGNOFF_CORNER")
    vdd = number("SIGNOFF_VDD")
    vref = number("SIGNOFF_VREF")
    vddd = number("SIGNOFF_VDDD")
    temp = number("SIGNOFF_TEMP")
    dcin = number("SIGNOFF_DCIN")
    lp = number("SIGNOFF_LP")
    if lp not in CLOCK_HZ:
        raise BenchFailure(f"SIGNOFF_LP must be 0 or 1, not {lp:g}")
    lp = int(lp)
    for path in (header, netlist, ROOT / "spice/integ2.spice", ROOT / "spice/sdm.spice",
                 ROOT / "spice/ls_down.spice", stdcell_library()):
        if not path.is_file():
            raise BenchFailure(f"no file {path}")

    period = 1 / CLOCK_HZ[lp]
    cycles = SETTLE_CYCLES + MEASURED_CYCLES + 1
    stop = POWER_UP + cycles * period
    times = checkpoint_times(period, stop)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit_text())
    (folder / DECK).write_text(deck_text(corner, header, netlist, vdd, vref, vddd, dcin, lp,
                                         period, stop))
    for stale in folder.glob("*"):
        if stale.name.startswith(("segment-", "snapshot-", "stopped-")) or stale.name == BITSTREAM:
            stale.unlink()
    for path, attempt in enumerate(ATTEMPTS, start=1):
        try:
            chain, log = simulate_attempt(folder, attempt, times, stop, period)
            break
        except StepStop as halt:
            if path == len(ATTEMPTS):
                raise BenchFailure(f"{halt}, at all {len(ATTEMPTS)} tolerances") from None
            # The repeat is reported in the bench's own words: the superseded attempt's ngspice
            # messages stay in its logs, and the figures come from the complete run that follows.
            for stale in folder.glob("*"):
                if stale.name.startswith("segment-") and stale.suffix == ".log":
                    stale.rename(folder / f"stopped-{path}-{stale.name}")
                elif stale.name.startswith(("segment-", "snapshot-")):
                    stale.unlink()
            print(f"modulator: ngspice halted {halt.when} {describe(attempt)}, and no state saved "
                  f"before it cleared the halt; its logs kept as stopped-{path}-*.log; "
                  f"run again from the start {describe(ATTEMPTS[path])}", file=sys.stderr)
    for stale in folder.glob("snapshot-*.bin"):
        stale.unlink()
    # ngspice's counts carry over a reload, so the last segment's are those of the whole chain
    accepted = log_figure(log, r"Accepted timepoints\s*=\s*(\d+)", "accepted time points")
    iterations = log_figure(log, r"Transient iterations\s*=\s*(\d+)", "Newton iterations")
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    loop_cpu = children.ru_utime + children.ru_stime

    # transistor bitstream, as the decimator takes it
    wave = joined_wave(folder, chain)
    time = wave["time"]
    if time[-1] < stop - period / 100:
        raise BenchFailure(f"transient stopped at {time[-1]:g} s of {stop:g} s")
    bits = core_bits(wave, vddd)
    write_bitstream(folder / BITSTREAM, bits)
    error = mean_error_pct(bits, dcin)
    rises = rising_edges(time, wave["v(clk)"], vdd / 2)
    start, end = measured_window(rises)
    power = mean_power_mw(time, [(vdd, wave["i(vvdd)"]), (vref, wave["i(vvref)"])], start, end)
    settle, settled = reference_settle_us(
        time, wave["v(clk)"], wave["v(xsdm.vcmi)"], wave["v(xsdm.vcmo)"],
        [(wave[positive], wave[negative]) for positive, negative in SUMMING], vdd, vref, POWER_UP)

    # model at the same corner, mode and input
    site = Corner(corner, header, netlist, vdd, vref, temp)
    model, block_cpu = model_bits(folder, site, lp, dcin)
    gap = model_gap_pct(bits, model)
    signed_gap = model_gap_signed_pct(bits, model)
    devices = transistors(folder)

    print(f"mean_error_pct = {error:.6g}")
    print(f"power_mw = {power:.6g}")
    print(f"model_gap_pct = {gap:.6g}")
    print(f"model_gap_signed_pct = {signed_gap:.6g}")
    print(f"ref_settle_us = {settle:.6g}")
    if not settled:
        print("modulator: the reference nodes or the summing nodes are out of band at the end of "
              "the run, so ref_settle_us is the whole record, a lower bound", file=sys.stderr)
    print(f"modulator: {accepted:.0f} accepted steps, {accepted / cycles:.1f} steps per cycle, "
          f"{loop_cpu:.1f} s cpu for the modulator's ngspice runs, {len(chain)} segment(s) in "
          f"the run used {describe(attempt)}", file=sys.stderr)
    print(f"modulator: {iterations:.0f} Newton iterations, {iterations / cycles:.0f} a cycle, "
          f"{loop_cpu / iterations * 1e3:.2f} ms of cpu an iteration", file=sys.stderr)
    print(f"modulator: {devices} transistors, {iterations / cycles * devices:.0f} device "
          f"evaluations a cycle", file=sys.stderr)
    print(f"modulator: the model's own mean error is {mean_error_pct(model, dcin):.4g}% FS",
          file=sys.stderr)
    print(f"modulator: the model's block runs took {sum(block_cpu.values()):.1f} s cpu ("
          + ", ".join(f"{name} {seconds:.1f} s" for name, seconds in block_cpu.items()) + ")",
          file=sys.stderr)


def main():
    try:
        run()
    except (BenchFailure, BlockError, ModelError, NetlistError, OSError, ValueError) as error:
        print(f"modulator: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
