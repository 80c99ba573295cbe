#!/usr/bin/env python3
"""CPU-seconds of each bench and configuration in a run of make test, for the README's table.

A deck's run prints ngspice's own CPU time for its analyses (`rusage time`, "Total analysis
time", cumulative over the run), and the last such line counts. The command benches (model,
logic, flow) print none, so their runs count from the start to the end of their folder's log,
and are marked so. What the printed CI figure holds beyond these (installs, builds, Python tests,
rules, DRC, LVS and extraction) is given as the rest.
"""
import argparse
import re
import sys
from pathlib import Path

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$")


class RunError(ValueError):
    pass


def deck_seconds(log):
    """ngspice's last cumulative analysis time in a run log, or None where the run printed none."""
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError as error:
        raise RunError(f"{log}: {error.strerror}") from None
    seconds = None
    for line in lines:
        if line.startswith("Total analysis time"):
            match = ANALYSIS.match(line)
            if not match:
                raise RunError(f"{log}: unread line '{line.strip()}'")
            seconds = float(match[1])
    return seconds


def span_seconds(log):
    command = Path(str(log) + ".cmd")
    if not command.exists():
        raise RunError(f"{command}: missing, so the run's start is unknown")
    return Path(log).stat().st_mtime - command.stat().st_mtime


def runs(root):
    """(configuration, bench, fault, seconds, from_deck) for every run folder under build/signoff."""
    root = Path(root)
    if not root.is_dir():
        raise RunError(f"{root}: no such folder")
    found = []
    for log in sorted(root.glob("*/**/*.log")):
        if log.name not in ("run.log", "command.log") or not Path(str(log) + ".cmd").exists():
            continue
        parts = log.relative_to(root).parts
        configuration = parts[0]
        if ".sim." in configuration:
            continue
        if len(parts) >= 7 and parts[1] == "faults" and parts[3] == "run" and parts[4] == "spec":
            bench, fault = parts[5], parts[2]
        elif len(parts) == 5 and parts[1] == "spec":
            bench, fault = parts[2], None
        else:
            continue
        seconds = deck_seconds(log) if log.name == "run.log" else None
        from_deck = seconds is not None
        if not from_deck:
            seconds = span_seconds(log)
        found.append((configuration, bench, fault, seconds, from_deck))
    if not found:
        raise RunError(f"{root}: no run folders")
    return found


def table(found):
    """Rows (configuration, bench, fault, runs, seconds, from_deck), the whole circuit first, then
    by descending time."""
    rows = {}
    for configuration, bench, fault, seconds, from_deck in found:
        key = (configuration, bench, fault)
        count, total, deck = rows.get(key, (0, 0.0, True))
        rows[key] = (count + 1, total + seconds, deck and from_deck)
    ordered = sorted(rows.items(), key=lambda item: (item[0][0] != "sonzero", item[0][0], -item[1][1]))
    return [(*key, count, total, deck) for key, (count, total, deck) in ordered]


def markdown(rows, printed=None):
    lines = ["| Configuration | Bench | Runs | CPU-s |", "|---|---|---|---|"]
    for configuration, bench, fault, count, seconds, from_deck in rows:
        name = bench if fault is None else f"{bench}, fault {fault}"
        if not from_deck:
            name += " (start to end)"
        lines.append(f"| `{configuration}` | {name} | {count} | {seconds:.0f} |")
    total = sum(row[4] for row in rows)
    if printed is not None:
        if printed < total:
            raise RunError(f"the printed {printed:.0f} s is less than the runs' {total:.0f} s")
        lines.append(f"| | the rest: installs, builds, tests, rules, DRC, LVS, extraction | | {printed - total:.0f} |")
        lines.append(f"| | total, as `.ci/run` printed it | | {printed:.0f} |")
    else:
        lines.append(f"| | total of the runs | | {total:.0f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", help="build/signoff of the run")
    parser.add_argument("--printed", type=float, help="CPU-seconds that .ci/run printed")
    arguments = parser.parse_args(argv)
    try:
        print(markdown(table(runs(arguments.root)), arguments.printed))
    except RunError as error:
        sys.exit(f"cpu_table: {error}")


if __name__ == "__main__":
    main()
