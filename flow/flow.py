import argparse
import math
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
CONFIG = FLOW / "config.mk"
SDC = FLOW / "dwa.sdc"
TIMING_SCRIPT = FLOW / "timing.tcl"

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")

FLOW_TIMEOUT = 900
QUERY_TIMEOUT = 60
TIMING_TIMEOUT = 300

# a worst slack this large means the timer found no constrained path
NO_PATH_NS = 1.0e4

VIOLATIONS = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ROUTE_DONE = "[INFO DRT-0198] Complete detail routing."
DRC_ENTRY = re.compile(r"^\s*violation type:", re.MULTILINE)


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}") from error


def parse_timing_report(text, corner):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2:
            raise FlowError(f"timing report line {number} not understood: {line!r}")
        key, value = fields
        if key in values:
            raise FlowError(f"timing report repeats {key}")
        values[key] = value

    expected = {"corner", "constraints_clean", *SLACKS}
    if set(values) != expected:
        missing = sorted(expected - set(values))
        extra = sorted(set(values) - expected)
        raise FlowError(f"timing report for {corner}: missing {missing}, unknown {extra}")
    if values["corner"] != corner:
        raise FlowError(f"timing report for {corner} names corner {values['corner']}")
    if values["constraints_clean"] != "1":
        raise FlowError(f"check_setup found unconstrained or unclocked paths at {corner}")

    slacks = {}
    for key in SLACKS:
        try:
            slack = float(values[key])
        except ValueError:
            raise FlowError(f"{key} at {corner} is not a number: {values[key]!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"{key} at {corner} has no constrained path ({values[key]})")
        slacks[key] = slack
    return slacks


def worst_slacks(corners):
    missing = [corner for corner in CORNERS if corner not in corners]
    if missing:
        raise FlowError(f"no timing for corner {', '.join(missing)}")
    extra = sorted(set(corners) - set(CORNERS))
    if extra:
        raise FlowError(f"timing for unknown corner {', '.join(extra)}")
    return {key: min(corners[corner][key] for corner in CORNERS) for key in SLACKS}


def route_violations(log_text, drc_text):
    counts = list(VIOLATIONS.finditer(log_text))
    if not counts:
        raise FlowError("route log has no violation count")
    if log_text.find(ROUTE_DONE, counts[-1].end()) < 0:
        raise FlowError("route log does not end in a finished detailed route")

    count = int(counts[-1].group(1))
    listed = len(DRC_ENTRY.findall(drc_text))
    if listed != count:
        raise FlowError(f"route log counts {count} violations and the DRC report lists {listed}")
    return count


def format_figures(figures):
    lines = [f"route_violations = {figures['route_violations']:d}"]
    lines += [f"{key} = {figures[key]:.3f}" for key in SLACKS]
    return lines


def run(command, log, timeout, env=None, cwd=None):
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=env,
                                   cwd=cwd, start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{command[0]} timed out after {timeout} s, see {log}") from None
    if status != 0:
        raise FlowError(f"{command[0]} exited with {status}, see {log}")


def make_command(work_home, *targets):
    return ["make", "--no-print-directory", "-C", os.environ["FLOW_HOME"],
            f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work_home}", *targets]


def flow_variables(work_home, names, log):
    run(make_command(work_home, *(f"print-{name}" for name in names)), log, QUERY_TIMEOUT)
    values = {}
    for line in read_text(log).splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"flow settings missing: {', '.join(missing)}")
    return values


def time_corner(corner, libraries, results, folder):
    report = folder / f"{corner}.txt"
    env = dict(os.environ,
               TIMING_CORNER=corner,
               TIMING_LIB_FILES=" ".join(libraries),
               TIMING_ODB=str(results / "6_final.odb"),
               TIMING_SPEF=str(results / "6_final.spef"),
               TIMING_SDC=str(SDC),
               TIMING_REPORT=str(report))
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(TIMING_SCRIPT)]
    run(command, folder / f"{corner}.log", TIMING_TIMEOUT, env=env, cwd=folder)
    return parse_timing_report(read_text(report), corner)


def run_flow(work):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")

    work_home = work / "orfs"
    timing = work / "timing"
    for folder in (work_home, timing):
        shutil.rmtree(folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    timing.mkdir()

    names = ["CORNERS", "RESULTS_DIR", "LOG_DIR", "REPORTS_DIR"]
    names += [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = flow_variables(work_home, names, work / "settings.log")
    if tuple(settings["CORNERS"]) != CORNERS:
        raise FlowError(f"flow corners {settings['CORNERS']} differ from {list(CORNERS)}")
    for corner in CORNERS:
        for library in settings[f"{corner.upper()}_LIB_FILES"]:
            if not Path(library).is_file():
                raise FlowError(f"{corner} Liberty {library} not found")

    run(make_command(work_home, "finish"), work / "flow.log", FLOW_TIMEOUT)

    results = Path(settings["RESULTS_DIR"][0])
    log_text = read_text(Path(settings["LOG_DIR"][0]) / "5_2_route.log")
    drc_text = read_text(Path(settings["REPORTS_DIR"][0]) / "5_route_drc.rpt")
    figures = {"route_violations": route_violations(log_text, drc_text)}

    corners = {}
    for corner in CORNERS:
        corners[corner] = time_corner(corner, settings[f"{corner.upper()}_LIB_FILES"], results, timing)
    figures.update(worst_slacks(corners))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="sky130hd flow of the DWA logic, timed slow and fast")
    parser.add_argument("--work", type=Path, help="run folder (default build/flow)")
    args = parser.parse_args(argv)
    work = (args.work or ROOT / "build" / "flow").resolve()

    start = time.monotonic()
    try:
        figures = run_flow(work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: {time.monotonic() - start:.0f} s wall, "
          f"{usage.ru_utime + usage.ru_stime:.0f} s CPU", file=sys.stderr)
    print("\n".join(format_figures(figures)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
