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
    ("bias", r"\.xbias\."),
    ("dac", r"\.xdac\."),
    ("bridge", r"^r(sig|ref)_"),
]
CORE = re.compile(r"\.xota\.(x[^.]+)\.")
FEEDBACK = re.compile(r"\.xfeedback\.(x[^.]+)\.")
LINES = ["pair", "load", "degeneration", "chopper", "ota_other", "rg", "rf"] + [name for name, _ in GROUPS] + ["other"]

# Chopped mode: lines whose noise the choppers move to the chopping frequency. The trim DAC's
# currents enter at the pair's drains, inside CH2.
CHOPPED = {"pair", "load", "degeneration", "dac"}
CHOP_WINDOW_HZ = (49.5e3, 50.5e3)
CHOP_BANDS = {"chop_noise_uvrms": (1.0, 1e3), "chop_noise_eeg_uvrms": (0.5, 100.0)}
# centres of the 20 % wide windows of the density points, as benches/chop_noise.sp runs them
DENSITY_POINTS = (1, 10, 100, 1000)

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
        if model.endswith("pmos") and nets[1] in ("g1", "g2"):
            role = "pair"
        elif model.endswith("nmos") and nets[1] == "a" and {nets[0], nets[2]} & {"la", "lb"}:
            role = "load"
        elif model == "rppd" and {"sy", "sx"} & set(nets[:2]):
            role = "degeneration"
        elif model.endswith("nmos") and nets[1] in ("straight", "crossed"):
            role = "chopper"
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


def line_of(device, roles, feedback):
    """Budget line of one device path of the summary."""
    if core := CORE.search(device):
        if core[1] not in roles:
            raise ValueError(f"{device} is not a device of the ota_core subcircuit")
        return roles[core[1]]
    if part := FEEDBACK.search(device):
        if part[1] not in feedback:
            raise ValueError(f"{device} is not a resistor of the feedback subcircuit")
        return feedback[part[1]]
    return next((name for name, pattern in GROUPS if re.search(pattern, device)), "other")


def powers(total, devices, roles, feedback, tolerance=0.05):
    """Noise power of each budget line in V2, checked against the total."""
    groups = dict.fromkeys(LINES, 0.0)
    for device, value in devices.items():
        groups[line_of(device, roles, feedback)] += value ** 2
    summed = math.sqrt(sum(groups.values()))
    if not math.isclose(summed, total, rel_tol=tolerance):
        raise ValueError(f"the device entries add up to {summed:.4g} V, the total is {total:.4g} V")
    return groups


def shares(total, devices, roles, feedback, tolerance=0.05):
    """RSS of each budget line in uV, checked against the total."""
    return {name: 1e6 * math.sqrt(power)
            for name, power in powers(total, devices, roles, feedback, tolerance).items()}


def chopped(band, band_hz, window, window_hz):
    """Estimate of the chopped mode's rms in uV over a band.

    band and window are the line powers of a straight .noise run over the band and over a window
    at the chopping frequency. A chopped line's density below the chopping frequency is taken as
    its density in the window, so its power scales with the band's width; every other line keeps
    the power it has in the band."""
    width = band_hz[1] - band_hz[0]
    span = window_hz[1] - window_hz[0]
    if width <= 0 or span <= 0:
        raise ValueError("a band or the window has no width")
    power = sum(window[name] * width / span if name in CHOPPED else band[name] for name in LINES)
    return 1e6 * math.sqrt(power)


def densities(point_hz, point, window, window_hz):
    """Straight and chopped-estimate input-referred densities in nV/rtHz at one point.

    point holds the line powers over a window from 0.9 to 1.1 times point_hz; the estimate is the
    chopped rms over that window spread over its width."""
    width = 0.2 * point_hz
    straight = 1e9 * math.sqrt(sum(point.values()) / width)
    estimate = 1e3 * chopped(point, (0.9 * point_hz, 1.1 * point_hz), window, window_hz) / math.sqrt(width)
    return straight, estimate


def main():
    run = Path(os.environ.get("SIGNOFF_DIR", "."))
    # The core is in the cells where the configuration lists it, otherwise in the deck
    text = "\n".join((run / name).read_text() for name in ("cells.spice", "run.sp"))
    roles, feedback = core_roles(text), feedback_roles(text)

    def lines(name):
        return powers(*parse((run / name).read_text()), roles, feedback)

    band = lines("noise_summary.txt")
    for name, power in band.items():
        print(f"noise_{name}_uvrms = {1e6 * math.sqrt(power):.4g}")
    if sys.argv[1:] == []:
        return
    if sys.argv[1:] != ["--chopped"]:
        raise ValueError(f"unknown arguments {sys.argv[1:]}")

    # chopped-mode estimates, from the 1 Hz to 1 kHz run and from the run of the EEG band
    window = lines("noise_summary_chop.txt")
    eeg = lines("noise_summary_eeg.txt")
    print(f"noise_eeg_uvrms = {1e6 * math.sqrt(sum(eeg.values())):.4g}")
    for (name, band_hz), straight in zip(CHOP_BANDS.items(), (band, eeg)):
        print(f"{name} = {chopped(straight, band_hz, window, CHOP_WINDOW_HZ):.4g}")

    # density points for the datasheet
    rows = ["frequency_hz straight_nv estimate_nv"]
    for point_hz in DENSITY_POINTS:
        straight, estimate = densities(point_hz, lines(f"noise_density_{point_hz}"), window, CHOP_WINDOW_HZ)
        rows.append(f"{point_hz} {straight:.5g} {estimate:.5g}")
    (run / "chop_noise_density.txt").write_text("\n".join(rows) + "\n")


if __name__ == "__main__":
    try:
        main()
    except (OSError, ValueError) as error:
        sys.exit(f"noise_shares: {error}")
