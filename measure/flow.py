"""The trim search through the kit's OpenROAD flow: violations and worst slacks."""

import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
FLOW_MINUTES = 15
READ_MINUTES = 3

VIOLATIONS = ("drc_markers", "antenna_nets", "unrouted_nets")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


class FlowError(Exception):
    pass


def make_command(flow_home, *targets):
    return ["make", "-f", os.path.join(flow_home, "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
            "WORK_HOME=.", "NUM_CORES=1"] + list(targets)


def tool_environment(folder, **settings):
    # yosys keeps a history under HOME and OpenROAD's image export asks for a
    # runtime folder, so both are given folders inside the run
    home = os.path.join(folder, "home")
    runtime = os.path.join(home, "runtime")
    os.makedirs(runtime, mode=0o700, exist_ok=True)
    return dict(os.environ, HOME=home, XDG_RUNTIME_DIR=runtime, **settings)


def run_logged(command, folder, log_name, minutes, **settings):
    log_path = os.path.join(folder, log_name)
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=tool_environment(folder, **settings), timeout=60 * minutes)
    except subprocess.TimeoutExpired:
        raise FlowError(f"{log_name}: no end after {minutes} minutes") from None
    if result.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {result.returncode}), see {log_name}")
    with open(log_path) as log:
        return log.read()


def flow_settings(text, names):
    """Values from make's print- targets, one 'NAME: value' line each."""
    settings = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            settings[name] = value.strip()
    missing = [name for name in names if not settings.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return settings


def violations(text):
    """Detailed-routing markers, antenna nets and unrouted nets, summed."""
    counts = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0] in VIOLATIONS:
            if fields[0] in counts:
                raise FlowError(f"{fields[0]} read twice")
            try:
                counts[fields[0]] = int(fields[1])
            except ValueError:
                raise FlowError(f"unreadable count: {line!r}") from None
    missing = [name for name in VIOLATIONS if name not in counts]
    if missing:
        raise FlowError(f"no {', '.join(missing)} in the final database's check")
    return sum(counts.values()), counts


def worst_slacks(text):
    """Worst setup and hold slack (ns) of one corner's timing report."""
    slacks = {}
    for side, value in SLACK.findall(text):
        if side in slacks:
            raise FlowError(f"worst {side} slack read twice")
        try:
            slacks[side] = float(value)
        except ValueError:
            raise FlowError(f"unreadable worst {side} slack {value!r}") from None
        # an unconstrained design reads INF
        if not math.isfinite(slacks[side]):
            raise FlowError(f"worst {side} slack is {value}: no path is timed")
    if set(slacks) != {"max", "min"}:
        raise FlowError("timing report without its worst setup and hold slack")
    return slacks["max"], slacks["min"]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    flow_home = os.environ.get("FLOW_HOME")
    if not folder or not flow_home:
        raise FlowError("SIGNOFF_DIR and FLOW_HOME must be set")

    run_logged(make_command(flow_home, "finish"), folder, "flow.log", FLOW_MINUTES)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    flow_cpu = usage.ru_utime + usage.ru_stime
    print(f"flow: the flow took {flow_cpu / 60:.2f} CPU minutes", file=sys.stderr)

    names = ["RESULTS_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    printed = run_logged(make_command(flow_home, *(f"print-{name}" for name in names)),
                         folder, "flow_settings.log", READ_MINUTES)
    settings = flow_settings(printed, names)
    results = os.path.join(folder, settings["RESULTS_DIR"])
    files = {"FLOW_ODB": os.path.join(results, "6_final.odb"), "FLOW_SPEF": os.path.join(results, "6_final.spef")}
    for path in files.values():
        if not os.path.isfile(path):
            raise FlowError(f"the flow left no {path}")

    text = run_logged(["openroad", "-no_init", "-exit", str(FLOW / "violations.tcl")], folder,
                      "final_violations.log", READ_MINUTES, **files)
    total, counts = violations(text)
    print("flow: " + ", ".join(f"{name} {count}" for name, count in counts.items()), file=sys.stderr)

    # one corner loaded at a time
    setup, hold = [], []
    for corner in CORNERS:
        text = run_logged(["openroad", "-no_init", "-exit", str(FLOW / "slack.tcl")], folder,
                          f"final_timing_{corner}.log", READ_MINUTES, FLOW_LIBS=settings[f"{corner.upper()}_LIB_FILES"],
                          FLOW_SDC=str(FLOW / "constraint.sdc"), **files)
        corner_setup, corner_hold = worst_slacks(text)
        print(f"flow: {corner} setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
        setup.append(corner_setup)
        hold.append(corner_hold)

    print(f"violations = {total}")
    print(f"setup_slack_ns = {min(setup):.4f}")
    print(f"hold_slack_ns = {min(hold):.4f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
