#!/usr/bin/env python3
"""Groups the per-device noise summary of an ngspice .noise run into the budget's lines."""
import math
import os
import re
import sys
from pathlib import Path

# Budget lines, matched on the device path in the summary. The first match wins.
GROUPS = [
    ("pair", r"\.xota\.xm[12]\."),
    ("load", r"\.xota\.xm[34]\."),
    ("degeneration", r"\.xota\.xr[34]\."),
    ("ota_other", r"\.xota\."),
    ("rg", r"\.xfeedback\.xrg\."),
    ("rf", r"\.xfeedback\.xrf\."),
    ("switch", r"\.xswitch\."),
    ("bias", r"\.xbias\.|\.xdac\."),
    ("bridge", r"^r(sig|ref)_"),
]

ENTRY = re.compile(r"^inoise_total_(\S+) = (\S+)\s*$")
TOTAL = re.compile(r"^inoise_total = (\S+)\s*$")


def parse(text):
    """The total and the per-device entries of the summary, in V rms."""
    totals = [float(match[1]) for match in map(TOTAL.match, text.splitlines()) if match]
    entries = {}
    for line in text.splitlines():
        if match := ENTRY.match(line):
            entries[match[1]] = float(match[2])
    if not totals:
        raise ValueError("no inoise_total in the summary")
    if not entries:
        raise ValueError("no per-device entries in the summary")
    # A device's sources repeat its name with a suffix (_flicker, _thermal), so keep the names that extend no other.
    devices = {name: value for name, value in entries.items()
               if not any(name != other and name.startswith(other + "_") for other in entries)}
    return totals[-1], devices


def shares(total, devices, tolerance=0.05):
    """RSS of each budget line in uV, checked against the total."""
    groups = {name: 0.0 for name, _ in GROUPS}
    groups["other"] = 0.0
    for device, value in devices.items():
        group = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
        groups[group] += value ** 2
    summed = math.sqrt(sum(groups.values()))
    if not math.isclose(summed, total, rel_tol=tolerance):
        raise ValueError(f"the device entries add up to {summed:.4g} V, the total is {total:.4g} V")
    return {name: 1e6 * math.sqrt(power) for name, power in groups.items()}


def main():
    summary = Path(sys.argv[1] if len(sys.argv) > 1 else Path(os.environ["SIGNOFF_DIR"], "noise_summary.txt"))
    total, devices = parse(summary.read_text())
    for name, value in shares(total, devices).items():
        print(f"noise_{name}_uvrms = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"noise_shares: {error}")
