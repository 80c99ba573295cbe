#!/usr/bin/env python3
"""Groups the per-device noise summary of an ngspice .noise run into the budget's lines."""
import math
import os
import re
import sys
from pathlib import Path

# Budget lines outside the OTA core and the feedback, matched on the device path in the summary
GROUPS = [
    ("switch", r"\.xswitch\."),
    ("bias", r"\.xbias\.|\.xdac\."),
    ("bridge", r"^r(sig|ref)_"),
]
CORE = re.compile(r"\.xota\.(x[^.]+)\.")
FEEDBACK = re.compile(r"\.xfeedback\.(x[^.]+)\.")
LINES = ["pair", "load", "degeneration", "ota_other", "rg", "rf"] + [name for name, _ in GROUPS] + ["other"]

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


def instances(cells, subckt):
    """Name, nets and model of every X instance of a subcircuit in the cells, names in lower case."""
    body = re.search(rf"^\.subckt\s+{subckt}\b.*?^\.ends", cells, re.M | re.S | re.I)
    if not body:
        raise ValueError(f"no {subckt} subcircuit in the cells")
    for line in body[0].splitlines()[1:]:
        words = line.lower().split()
        if words and words[0].startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            yield words[0], nets[:-1], nets[-1]


def core_roles(cells):
    """Budget line of every device of the ota_core subcircuit, found from its model and nets.

    The extracted core names its devices X0, X1 and so on, one for each finger, so the
    schematic's names cannot be used."""
    roles = {}
    for name, nets, model in instances(cells, "ota_core"):
        if model.endswith("pmos") and nets[1] in ("inp", "inn"):
            role = "pair"
        elif model.endswith("nmos") and nets[1] == "trim_a" and {nets[0], nets[2]} & {"trim_a", "trim_b"}:
            role = "load"
        elif model == "rppd" and {"sy", "sx"} & set(nets[:2]):
            role = "degeneration"
        else:
            role = "ota_other"
        roles[name] = role
    if not {"pair", "load", "degeneration"} <= set(roles.values()):
        raise ValueError("the ota_core subcircuit lacks the pair, its loads or their degeneration")
    return roles


def feedback_roles(cells):
    """rg for the resistor between inn and ref, rf for the other resistors of the feedback subcircuit.

    A drawn network is extracted with its strips renamed X0, X1 and so on."""
    roles = {}
    for name, nets, model in instances(cells, "feedback"):
        if model == "rppd":
            roles[name] = "rg" if set(nets[:2]) == {"inn", "ref"} else "rf"
    if sorted(roles.values()).count("rg") != 1 or "rf" not in roles.values():
        raise ValueError("the feedback subcircuit needs one resistor from inn to ref and at least one more")
    return roles


def shares(total, devices, roles, feedback, tolerance=0.05):
    """RSS of each budget line in uV, checked against the total."""
    groups = dict.fromkeys(LINES, 0.0)
    for device, value in devices.items():
        if core := CORE.search(device):
            if core[1] not in roles:
                raise ValueError(f"{device} is not a device of the ota_core subcircuit")
            group = roles[core[1]]
        elif part := FEEDBACK.search(device):
            if part[1] not in feedback:
                raise ValueError(f"{device} is not a resistor of the feedback subcircuit")
            group = feedback[part[1]]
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
    netlists = [Path(arg) for arg in sys.argv[2:]] or [run / "cells.spice", run / "run.sp"]
    total, devices = parse(summary.read_text())
    # The core is in the cells where the configuration lists it, otherwise in the deck
    text = "\n".join(path.read_text() for path in netlists)
    for name, value in shares(total, devices, core_roles(text), feedback_roles(text)).items():
        print(f"noise_{name}_uvrms = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_shares: {error}")
