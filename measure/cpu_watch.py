"""CPU time of every ngspice run of a sign-off run, read from /proc while it runs.

Outside CI: started beside `.ci/run` or `make signoff`, it polls the process
table every half second and keeps, for each ngspice process, its user and
system time and its working folder, which is the run's folder (bench, corner,
sample). A run shorter than the poll interval is missed, and the last half
second of each run may be lost; both are small against runs of minutes.

    python3 -m measure.cpu_watch build/cpu.csv   # until interrupted
    python3 -m measure.cpu_watch --table build/cpu.csv
"""

import argparse
import csv
import os
import re
import signal
import sys
import time

TICKS = os.sysconf("SC_CLK_TCK")
POLL_S = 0.5


def process_cpu(stat_text):
    """User plus system seconds from a /proc/PID/stat line."""
    # the command name may hold spaces; fields after it are plain
    fields = stat_text[stat_text.rindex(")") + 2:].split()
    return (int(fields[11]) + int(fields[12])) / TICKS


def poll(seen):
    for pid in os.listdir("/proc"):
        if not pid.isdigit():
            continue
        try:
            with open(f"/proc/{pid}/comm") as handle:
                if handle.read().strip() != "ngspice":
                    continue
            with open(f"/proc/{pid}/stat") as handle:
                cpu = process_cpu(handle.read())
            folder = os.readlink(f"/proc/{pid}/cwd")
        except OSError:
            continue
        seen[pid] = (folder, max(cpu, seen.get(pid, ("", 0.0))[1]))


def watch(path):
    seen = {}
    stop = []
    signal.signal(signal.SIGTERM, lambda *_: stop.append(1))
    signal.signal(signal.SIGINT, lambda *_: stop.append(1))
    while not stop:
        poll(seen)
        time.sleep(POLL_S)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["pid", "folder", "cpu_s"])
        for pid, (folder, cpu) in sorted(seen.items(), key=lambda item: int(item[0])):
            writer.writerow([pid, folder, f"{cpu:.2f}"])


# build/signoff/NAME/spec/BENCH/CORNER[/SAMPLE]; a fault's runs lie under faults/FAULT/
RUN = re.compile(r"/spec/(?P<bench>[^/]+)/(?P<where>[^/]+(?:/[^/]+)?)$")
FAULT = re.compile(r"/faults/(?P<fault>[^/]+)/")
CONFIG = re.compile(r"/signoff/(?P<config>[^/]+)/(?:spec|faults)/")


def run_name(folder):
    """Configuration, group (spec, or the fault's name), bench and run of a run folder."""
    match = RUN.search(folder)
    if match is None:
        return None
    fault = FAULT.search(folder)
    config = CONFIG.search(folder)
    return (config.group("config") if config else "", fault.group("fault") if fault else "spec",
            match.group("bench"), match.group("where"))


def table(rows):
    """Per bench: runs, CPU minutes in all, longest run and where.

    Benches of any configuration but the one with the most runs are named with
    their configuration, so that two configurations' runs of one bench stay apart.
    """
    runs = {}
    for folder, cpu in rows:
        name = run_name(folder)
        if name is None:
            continue
        runs[name] = runs.get(name, 0.0) + cpu
    counts = {}
    for config, *_ in runs:
        counts[config] = counts.get(config, 0) + 1
    main = max(counts, key=counts.get) if counts else ""
    benches = {}
    for (config, group, bench, where), cpu in runs.items():
        key = bench if group == "spec" else f"fault {group} ({bench})"
        if config != main:
            key = f"{config}: {key}"
        entry = benches.setdefault(key, {"runs": 0, "cpu_s": 0.0, "longest_s": 0.0, "where": ""})
        entry["runs"] += 1
        entry["cpu_s"] += cpu
        if cpu > entry["longest_s"]:
            entry["longest_s"], entry["where"] = cpu, where
    return benches


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("csv")
    parser.add_argument("--table", action="store_true", help="print the table of a finished record")
    args = parser.parse_args()
    if not args.table:
        watch(args.csv)
        return 0
    with open(args.csv) as handle:
        rows = [(row["folder"], float(row["cpu_s"])) for row in csv.DictReader(handle)]
    benches = table(rows)
    if not benches:
        print("no run folder in the record", file=sys.stderr)
        return 1
    total = sum(entry["cpu_s"] for entry in benches.values())
    print("| bench | runs | CPU min in all | longest run (min) |")
    print("|---|---|---|---|")
    for bench, entry in sorted(benches.items(), key=lambda item: -item[1]["cpu_s"]):
        print(f"| {bench} | {entry['runs']} | {entry['cpu_s'] / 60:.1f} | "
              f"{entry['longest_s'] / 60:.2f} ({entry['where']}) |")
    print(f"| whole run | {sum(e['runs'] for e in benches.values())} | {total / 60:.1f} | |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
