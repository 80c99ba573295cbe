#!/usr/bin/env python3
"""Writes netlist/feedback.spice, the gain-setting network of rppd strips."""
from pathlib import Path

# Rf = 99 (Rg + 5 kOhm) for the bridge's reference-node resistance. Rf is a chain of strips each
# about as long as Rg, so both are drawn as one row of equal strips with the same share of
# contact resistance, and the ratio holds over the sheet and contact spreads.
STRIP = "w=0.5u l=39.03u b=0"
RG = "w=0.5u l=39.11u b=0"
RF_STRIPS = 124

lines = [
    "* Gain-setting network of rppd strips, written by netlist/feedback.py",
    ".subckt feedback out inn ref vss",
    "",
    f"* Rf 2.475 MOhm, {RF_STRIPS} strips in series",
]
nodes = ["out"] + [f"rf{k}" for k in range(1, RF_STRIPS)] + ["inn"]
for k in range(RF_STRIPS):
    lines.append(f"xrf{k + 1} {nodes[k]} {nodes[k + 1]} vss rppd {STRIP}")
lines += [
    "",
    "* Rg 20 kOhm",
    f"xrg inn ref vss rppd {RG}",
    "",
    ".ends feedback",
]
Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")
