#!/usr/bin/env python3
"""Flow bench: rtl/sinc3.sv through the stock ORFS flow to a routed and finished layout."""
import json
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "python"))

from sdadc.bench import run_in_folder  # noqa: E402

CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3"
CORNERS = ["slow", "fast"]
TOOLS = ["make", "yosys", "openroad", "klayout"]
TIMEOUT_S = 25 * 60
TAIL_LINES = 30

BANNER = "=" * 74
RULE = "-" * 74
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
SLACK_LINE = re.compile(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$")
FINAL_COUNTS = {
    "max_slew_violation_count": "max slew violation count",
    "max_fanout_violation_count": "max fanout violation count",
    "max_cap_violation_count": "max cap violation count",
    "setup_violation_count": "setup violation count",
    "hold_violation_count": "hold violation count",
}


class BenchFailure(Exception):
    pass


# report reading

def read_sections(text):
    """Sections of an ORFS report, by the title between the banner and the rule."""
    lines = text.splitlines()
    sections = {}
    starts = [index for index, line in enumerate(lines) if line.strip() == BANNER]
    for number, start in enumerate(starts):
        if start + 2 >= len(lines) or lines[start + 2].strip() != RULE:
            raise BenchFailure(f"banner at line {start + 1} has no title and rule")
        title = lines[start + 1].strip()
        end = starts[number + 1] if number + 1 < len(starts) else len(lines)
        if title in sections:
            raise BenchFailure(f"section {title!r} appears twice")
        sections[title] = "\n".join(lines[start + 3:end])
    return sections


def section(sections, title):
    if title not in sections:
        raise BenchFailure(f"no section {title!r}")
    return sections[title]


def path_slacks(body, corner):
    """Slack of every path in a report_checks section, each checked against its corner and tag."""
    slacks = []
    corners = []
    for line in body.splitlines():
        if line.startswith("Corner:"):
            corners.append(line.split(":", 1)[1].strip())
        if "slack (" not in line:
            continue
        match = SLACK_LINE.match(line)
        if not match:
            raise BenchFailure(f"unreadable slack line {line.strip()!r}")
        value = float(match.group(1))
        if (value < 0) != (match.group(2) == "VIOLATED"):
            raise BenchFailure(f"slack and verdict disagree in {line.strip()!r}")
        slacks.append(value)
    if not slacks:
        raise BenchFailure(f"no path at corner {corner}")
    if len(corners) != len(slacks) or set(corners) != {corner}:
        raise BenchFailure(f"paths of corners {sorted(set(corners))} where only {corner} was asked")
    return slacks


def worst_slack(text, corners=CORNERS):
    """The worst setup or hold slack over the corners, and where it lies."""
    sections = read_sections(text)
    worst = None
    for corner in corners:
        for delay, check in (("max", "setup"), ("min", "hold")):
            body = section(sections, f"finish report_checks -path_delay {delay} -scenes {corner}")
            slack = min(path_slacks(body, corner))
            if worst is None or slack < worst[0]:
                worst = (slack, check, corner)
    return worst


def last_count(text, pattern, what):
    """The number in the last line that matches pattern."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise BenchFailure(f"no count of {what}")
    return int(found[-1])


def routing_violations(log, drc_report):
    """Violations left by the last detailed routing pass, which its DRC report must list as well."""
    count = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", "routing violations")
    listed = len(re.findall(r"^\s*violation type:", drc_report, re.M))
    if listed != count:
        raise BenchFailure(f"the router counted {count} violations and its DRC report lists {listed}")
    return count


def antenna_violations(log):
    return last_count(log, r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", "antenna violations")


def final_violations(text):
    """Electrical and timing violation counts of the final report."""
    sections = read_sections(text)
    counts = {}
    for title, words in FINAL_COUNTS.items():
        body = section(sections, f"finish {title}").strip()
        match = re.fullmatch(rf"{words} (\d+)", body)
        if not match:
            raise BenchFailure(f"unreadable section {title!r}: {body!r}")
        counts[title] = int(match.group(1))
    return counts


def count_violations(route_log, drc_report, final_report):
    counts = {"routing": routing_violations(route_log, drc_report), "antenna": antenna_violations(route_log)}
    counts.update(final_violations(final_report))
    return counts


# flow run

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchFailure(f"missing report: {error}") from None


def tail(path, lines=TAIL_LINES):
    try:
        return "\n".join(Path(path).read_text(errors="replace").splitlines()[-lines:])
    except OSError:
        return ""


def run_flow(work):
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        raise BenchFailure(f"not on PATH: {', '.join(missing)}")
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise BenchFailure(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")

    # Old logs would let make skip a stage that failed before, so every run starts empty.
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # make runs in the work folder, so that the tools' stray files stay out of FLOW_HOME. The
    # sign-off runs this bench after every transistor bench, alone, so the tools take every core
    # (detailed routing took 330 of its 506 s on one thread).
    cores = len(os.sched_getaffinity(0))
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"FLOW_HOME={flow_home}",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"

    # A make above this bench would hand its jobs and variables down to the flow.
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}

    # On a time-out the whole process group is killed, or openroad would run on without make.
    start = time.monotonic()
    with open(log, "w") as output:
        with subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, cwd=work, env=environment,
                              start_new_session=True) as process:
            try:
                process.wait(timeout=TIMEOUT_S)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
                raise BenchFailure(f"the flow ran past {TIMEOUT_S} s; see {log}") from None
    if process.returncode != 0:
        raise BenchFailure(f"make exited with {process.returncode}:\n{tail(log)}")
    return time.monotonic() - start


def summary(logs):
    try:
        metrics = json.loads((logs / "6_report.json").read_text())
        return (f"die {metrics['finish__design__die__area']:.0f} um2, "
                f"{metrics['finish__design__instance__count__stdcell']} cells, "
                f"utilisation {metrics['finish__design__instance__utilization']:.3f}")
    except (OSError, ValueError, KeyError) as error:
        raise BenchFailure(f"unreadable final metrics: {error}") from None


def run(folder):
    work = folder / "orfs"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        seconds = run_flow(work)
        slack, check, corner = worst_slack(read_text(reports / "6_corners.rpt"))
        counts = count_violations(read_text(logs / "5_2_route.log"), read_text(reports / "5_route_drc.rpt"),
                                  read_text(reports / "6_finish.rpt"))
        about = summary(logs)
    finally:
        # Only logs and reports stay, because signoff's run folder lies in the work tree.
        for bulky in ("results", "objects"):
            shutil.rmtree(work / bulky, ignore_errors=True)

    listed = ", ".join(f"{name} {count}" for name, count in counts.items())
    print(f"flow: {seconds:.0f} s, {about}; worst slack is {check} at {corner}; violations: {listed}",
          file=sys.stderr)
    print(f"worst_slack_ns = {slack:.4f}")
    print(f"violations = {sum(counts.values())}")


def main():
    return run_in_folder(run, "flow", (BenchFailure, subprocess.SubprocessError, OSError))


if __name__ == "__main__":
    sys.exit(main())
