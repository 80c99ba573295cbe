#!/usr/bin/env python3
"""Writes netlist/trim_dac.spice: 63 unit current sources in binary groups, steered by b0..b5."""
from pathlib import Path

UNIT = "w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u"
SWITCH = "w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"
INV_N = "w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u"
INV_P = "w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u"

lines = [
    "* 6-bit binary-weighted trim current DAC, written by netlist/trim_dac.py",
    ".subckt trim_dac vbp b0 b1 b2 b3 b4 b5 trim_a trim_b vdd vss",
    "",
    "* local unit bias: 0.5 uA from vbp, divided by 4.2 in NMOS, into eight unit diodes",
    "xmda nda vbp vdd vdd sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "xmdn1 nda nda vss vss sg13_lv_nmos w=8.4u l=2u ng=1 as=2.856p ad=2.856p ps=17.48u pd=17.48u",
    "xmdn2 vbt nda vss vss sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
    "* diodes drawn as units, so the 1:8 ratio holds at every corner despite the narrow width",
    *[f"xmdp{index} vbt vbt vdd vdd sg13_lv_pmos {UNIT}" for index in range(8)],
]
for bit in range(6):
    lines += ["", f"* bit {bit}, {2 ** bit} units"]
    lines.append(f"xinvn{bit} bn{bit} b{bit} vss vss sg13_lv_nmos {INV_N}")
    lines.append(f"xinvp{bit} bn{bit} b{bit} vdd vdd sg13_lv_pmos {INV_P}")
    for unit in range(2 ** bit):
        lines.append(f"xu{bit}_{unit} g{bit} vbt vdd vdd sg13_lv_pmos {UNIT}")
    lines.append(f"xsa{bit} trim_a bn{bit} g{bit} vdd sg13_lv_pmos {SWITCH}")
    lines.append(f"xsb{bit} trim_b b{bit} g{bit} vdd sg13_lv_pmos {SWITCH}")
lines += ["", ".ends trim_dac", ""]
Path(__file__).with_name("trim_dac.spice").write_text("\n".join(lines))
