#!/usr/bin/env python3
"""Groups the per-device noise summary of an ngspice .noise run into the budget's lines."""
import math
import os
import re
import sys
from pathlib import Path

# Budget lines outside the OTA core, matched on the device path in the summary
GROUPS = [
    ("rg", r"\.xfeedback\.xrg\."),
    ("rf", r"\.xfeedback\.xrf\."),
    ("switch", r"\.xswitch\."),
    ("bias", r"\.xbias\.|\.xdac\."),
    ("bridge", r"^r(sig|ref)_"),
]
CORE = re.compile(r"\.xota\.(x[^.]+)\.")
LINES = ["pair", "load", "degeneration", "ota_other"] + [name for name, _ in GROUPS] + ["other"]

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


def core_roles(cells):
    """Budget line of every device of the ota_core subcircuit, found from its model and nets.

    The extracted core names its devices X0, X1 and so on, one for each finger, so the
    schematic's names cannot be used."""
    body = re.search(r"^\.subckt\s+ota_core\b.*?^\.ends", cells, re.M | re.S | re.I)
    if not body:
        raise ValueError("no ota_core subcircuit in the cells")
    roles = {}
    for line in body[0].splitlines()[1:]:
        words = line.lower().split()
        if not words or not words[0].startswith("x"):
            continue
        nets = [word for word in words[1:] if "=" not in word]
        model = nets.pop()
        if model.endswith("pmos") and nets[1] in ("inp", "inn"):
            role = "pair"
        elif model.endswith("nmos") and nets[1] == "trim_a" and {nets[0], nets[2]} & {"trim_a", "trim_b"}:
            role = "load"
        elif model == "rppd" and {"sy", "sx"} & set(nets[:2]):
            role = "degeneration"
        else:
            role = "ota_other"
        roles[words[0]] = role
    if not {"pair", "load", "degeneration"} <= set(roles.values()):
        raise ValueError("the ota_core subcircuit lacks the pair, its loads or their degeneration")
    return roles


def shares(total, devices, roles, tolerance=0.05):
    """RSS of each budget line in uV, checked against the total."""
    groups = dict.fromkeys(LINES, 0.0)
    for device, value in devices.items():
        if core := CORE.search(device):
            if core[1] not in roles:
                raise ValueError(f"{device} is not a device of the ota_core subcircuit")
            group = roles[core[1]]
        else:
            group = next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")
        groups[group] += value ** 2
    summed = math.sqrt(sum(groups.values()))
    if not math.isclose(summed, total, rel_tol=tolerance):
        raise ValueError(f"the device entries add up to {summed:.4g} V, the total is {total:.4g} V")
    return {name: 1e6 * math.sqrt(power) for name, power in groups.items()}


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    summary = Path(sys.argv[1]) if len(sys.argv) > 1 else run / "noise_summary.txt"
    cells = Path(sys.argv[2]) if len(sys.argv) > 2 else run / "cells.spice"
    total, devices = parse(summary.read_text())
    for name, value in shares(total, devices, core_roles(cells.read_text())).items():
        print(f"noise_{name}_uvrms = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_shares: {error}")
