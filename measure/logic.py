"""Trim search benches in Icarus: unknown outputs after reset, and the search around the model."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEARCH = ROOT / "rtl" / "trim_search.sv"
RESET_BENCH = ROOT / "benches" / "trim_search_reset_tb.sv"
SEARCH_BENCH = ROOT / "benches" / "trim_search_model_tb.sv"
MODEL = ROOT / "model" / "quatiq_model.sv"
CASES = ROOT / "tests" / "cases"

# part file, temperature of the search, and whether halved settle counts must end off the bracket
SEARCH_CASES = [
    ("model_part_bottom.txt", 27.0, False),
    ("model_part_top.txt", 27.0, False),
    ("model_part_middle.txt", -40.0, False),
    ("model_part_middle.txt", 105.0, False),
    ("model_part_slow_rail.txt", 27.0, True),
]

PART = re.compile(r"part (\S+) at ([-0-9.]+) C: bracket (\d+), T8 [-0-9.]+ V there, [-0-9.]+ V one code up")
CHECK = re.compile(r"check (\w+) (pass|fail)")
HALVED = re.compile(r"halved counts: code (-?\d+)")
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
SEARCH_END = re.compile(r"end of search bench, (\d+) failures")
TIMEOUT = 300

RELEASE = re.compile(r"release (\w+) checks (\d+) unknowns (\d+)")
ASSERTED = re.compile(r"reset (\w+) in state (\w+)")
END = re.compile(r"end of reset test, (\d+) releases")


class LogicError(Exception):
    pass


def run_icarus(name, sources, folder, defines=(), plusargs=()):
    """Compile and run one testbench in folder; its output, or LogicError."""
    binary = os.path.join(folder, f"{name}.vvp")
    try:
        compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + list(defines) + [str(source) for source in sources],
                                  capture_output=True, text=True, timeout=TIMEOUT)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise LogicError(f"{name}: iverilog did not run: {error}") from None
    with open(os.path.join(folder, f"{name}_compile.log"), "w") as handle:
        handle.write(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed (exit {compiled.returncode}), see {name}_compile.log")

    try:
        ran = subprocess.run(["vvp", "-n", binary] + list(plusargs), cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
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


def search_result(text):
    """Failed checks of one search run, the bracket, and the halved search's code."""
    bracket = halved = ended = None
    failed = []
    checks = 0
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH.fullmatch(line):
            continue
        found = PART.fullmatch(line)
        if found:
            bracket = int(found.group(3))
            continue
        found = CHECK.fullmatch(line)
        if found:
            checks += 1
            if found.group(2) == "fail":
                failed.append(found.group(1))
            continue
        found = HALVED.fullmatch(line)
        if found:
            halved = int(found.group(1))
            continue
        found = SEARCH_END.fullmatch(line)
        if found:
            ended = int(found.group(1))
            continue
        raise LogicError(f"search bench: unparsed line {line!r}")
    if bracket is None or halved is None or ended is None or checks == 0:
        raise LogicError("search bench did not reach its end")
    if ended != len(failed):
        raise LogicError(f"search bench: {len(failed)} failed checks read, its end line says {ended}")
    return failed, bracket, halved


def halved_counts():
    from measure.trim_decks import settle_counts
    counts, _ = settle_counts(SEARCH.read_text())
    return [f"-Ptrim_search_model_tb.HALF{bit}={max(counts[bit] // 2, 1)}" for bit in range(5)]


def search_part(folder):
    failures = 0
    for number, (part, temp, halved_must_fail) in enumerate(SEARCH_CASES):
        name = f"search_{number}"
        defines = [f'-Ptrim_search_model_tb.PART="{CASES / part}"'] + halved_counts()
        text = run_icarus(name, [SEARCH_BENCH, MODEL, SEARCH], folder, defines, [f"+temp={temp:g}"])
        failed, bracket, halved = search_result(text)
        for check in failed:
            print(f"logic: {part} at {temp:g} C: {check} failed", file=sys.stderr)
        failures += len(failed)
        note = f"halved counts end on {halved}"
        if halved_must_fail:
            if halved == bracket:
                print(f"logic: {part} at {temp:g} C: the search with halved settle counts still ends on the "
                      f"bracket {bracket}", file=sys.stderr)
                failures += 1
            note += ", off the bracket as it must"
        print(f"logic: {part} at {temp:g} C: bracket {bracket}, {len(failed)} failed checks, {note}", file=sys.stderr)
    return {"failures": failures}


PARTS = [("reset", reset_part), ("search", search_part)]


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
