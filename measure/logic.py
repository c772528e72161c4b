"""Trim search benches in Icarus: unknown outputs after reset."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "rtl" / "trim_search.sv"
RESET_BENCH = ROOT / "benches" / "trim_search_reset_tb.sv"
TIMEOUT = 300

RELEASE = re.compile(r"release (\w+) checks (\d+) unknowns (\d+)")
ASSERTED = re.compile(r"reset (\w+) in state (\w+)")
END = re.compile(r"end of reset test, (\d+) releases")


class LogicError(Exception):
    pass


def run_icarus(name, sources, folder):
    """Compile and run one testbench in folder; its output, or LogicError."""
    binary = os.path.join(folder, f"{name}.vvp")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + [str(source) for source in sources],
                                  capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{name}: iverilog did not run: {error}") from None
    with open(os.path.join(folder, f"{name}_compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed (exit {compiled.returncode}), see {name}_compile.log")

    try:
        ran = subprocess.run(["vvp", "-n", binary], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{name}: vvp did not finish: {error}") from None
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(ran.stdout + ran.stderr)
    if ran.returncode != 0:
        raise LogicError(f"{name}: vvp failed (exit {ran.returncode}), see {name}.log")
    return ran.stdout


def reset_unknowns(text):
    """Unknown or floating output bits summed over every release of reset."""
    releases = {}
    ended = None
    for line in text.splitlines():
        line = line.strip()
        if not line or ASSERTED.fullmatch(line):
            continue
        found = RELEASE.fullmatch(line)
        if found:
            name, checks, unknowns = found.group(1), int(found.group(2)), int(found.group(3))
            if name in releases:
                raise LogicError(f"reset bench: release {name} twice")
            if checks == 0:
                raise LogicError(f"reset bench: release {name} made no check")
            releases[name] = unknowns
            continue
        found = END.fullmatch(line)
        if found and ended is None:
            ended = int(found.group(1))
            continue
        raise LogicError(f"reset bench: unparsed line {line!r}")
    if ended is None:
        raise LogicError("reset bench did not reach its end")
    if not releases or ended != len(releases):
        raise LogicError(f"reset bench: {len(releases)} releases read, its end line says {ended}")
    return sum(releases.values())


def reset_part(folder):
    text = run_icarus("trim_search_reset", [RESET_BENCH, SEARCH], folder)
    return {"reset_unknowns": reset_unknowns(text)}


PARTS = [("reset", reset_part)]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("logic: SIGNOFF_DIR is not set", file=sys.stderr)
        return 1

    # a failed part stops neither the others nor their figures
    status = 0
    for name, part in PARTS:
        try:
            figures = part(folder)
        except (LogicError, OSError) as error:
            print(f"logic: {name}: {error}", file=sys.stderr)
            status = 1
            continue
        for figure, value in figures.items():
            print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
