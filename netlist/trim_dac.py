#!/usr/bin/env python3
"""Writes netlist/trim_dac.spice, the 6-bit trim current DAC with its search cell."""
from pathlib import Path


def mos(width, length):
    """One-finger instance parameters with 0.34 um source and drain diffusions."""
    area = 0.34 * width
    perimeter = 2 * (width + 0.34)
    return (f"w={width:g}u l={length:g}u ng=1 as={area:.4g}p ad={area:.4g}p "
            f"ps={perimeter:.4g}u pd={perimeter:.4g}u")


UNIT = mos(1, 32)
# 9/8 of one 8 um tail finger, so the reach holds 4 mV at slow_mos_fast_passives
REFERENCE = mos(9, 2)
DIVIDER = mos(4, 4)
CASCODE_IN = mos(16, 2)
CASCODE_OUT = mos(2, 2)
SWITCH = mos(1, 0.13)
INV_N = mos(0.5, 0.13)
INV_P = mos(1, 0.13)

DIVIDER_IN = 48
DIVIDER_OUT = 2
UNIT_DIODES = 26
DEGENERATION = "w=1u l=48u b=0"

KICK = "w=66u l=26.3u"

lines = [
    "* 6-bit binary-weighted trim current DAC with a search cell, written by netlist/trim_dac.py",
    ".subckt trim_dac vbp b0 b1 b2 b3 b4 b5 short trim_a trim_b vdd vss pd",
    "",
    "* unit reference",
    "* A scaled copy of one tail finger feeds the divider, so the unit current is a share of the tail",
    f"* current: 9/32, then {DIVIDER_OUT}/{DIVIDER_IN} in NMOS, then 1/{UNIT_DIODES} into unit diodes,",
    "* times the gain of the NMOS outputs xmo0 and xmo1.",
    "* xrd lifts the sources of the NMOS diodes by about 30 mV (12 kOhm) with their bulk at vss, so",
    "* the outputs run at nearly exp(V/UT) times their density. That gain falls with temperature as",
    "* gm1 of the input pair does, so a held code keeps its trim as the patch warms. The outputs",
    "* are 32 um2 in all because their mismatch scales every unit (one 4 um2 device spread the",
    "* step by 7 %).",
    f"xmr nc vbp vdd vdd sg13_lv_pmos {REFERENCE}",
    *[f"xmn{index} nr nr ns vss sg13_lv_nmos {DIVIDER}" for index in range(DIVIDER_IN)],
    f"xrd ns vss vss rppd {DEGENERATION}",
    *[f"xmo{index} no nr vss vss sg13_lv_nmos {DIVIDER}" for index in range(DIVIDER_OUT)],
    "* The cascodes hold the outputs near the drain voltage of the diodes. Without them the kit's NMOS",
    "* carried 28 % more current at 0.5 V more drain voltage, even at L = 4 um.",
    f"xmc nc nc nr vss sg13_lv_nmos {CASCODE_IN}",
    f"xmoc vbt nc no vss sg13_lv_nmos {CASCODE_OUT}",
    *[f"xmd{index} vbt vbt vdd vdd sg13_lv_pmos {UNIT}" for index in range(UNIT_DIODES)],
    "",
    "* wake-up kick",
    "* While pd is high the unit diodes let vbt rise towards vdd, 0.23 V above its operating point at",
    "* tt and 0.30 V at slow_cold, and on the outputs' 0.29 uA alone the wake-up at code 59 took 24 to",
    "* 28 us to settle within 1 % of a unit. The falling edge of pd takes a fixed charge of about",
    "* 2.5 pC out of vbt through this 2.6 pF MIM, which lands vbt within 30 mV of its operating point",
    "* at every corner. The rising edge puts the same charge back, so after a short sleep vbt wakes",
    "* where it was. We do not hold the unit gates on their capacitance instead, because after a long",
    "* sleep they leak up to vdd all the same.",
    f"xkick vbt pd cap_cmim {KICK}",
]
for bit in range(6):
    lines += ["", f"* bit {bit}, {2 ** bit} units"]
    lines.append(f"xinvn{bit} bn{bit} b{bit} vss vss sg13_lv_nmos {INV_N}")
    lines.append(f"xinvp{bit} bn{bit} b{bit} vdd vdd sg13_lv_pmos {INV_P}")
    for unit in range(2 ** bit):
        lines.append(f"xu{bit}_{unit} g{bit} vbt vdd vdd sg13_lv_pmos {UNIT}")
    lines.append(f"xsa{bit} trim_a bn{bit} g{bit} vdd sg13_lv_pmos {SWITCH}")
    lines.append(f"xsb{bit} trim_b b{bit} g{bit} vdd sg13_lv_pmos {SWITCH}")

lines += [
    "",
    "* search cell",
    "* One more unit feeds trim_b while short is high, which lowers out by half a step during the",
    "* search, and is dumped to vss afterwards. The held residual then lies within half a step of",
    "* zero rather than up to a full step below it.",
    f"xinvns shortn short vss vss sg13_lv_nmos {INV_N}",
    f"xinvps shortn short vdd vdd sg13_lv_pmos {INV_P}",
    f"xus gs vbt vdd vdd sg13_lv_pmos {UNIT}",
    f"xssb trim_b shortn gs vdd sg13_lv_pmos {SWITCH}",
    f"xssd vss short gs vdd sg13_lv_pmos {SWITCH}",
    "",
    ".ends trim_dac",
    "",
]
Path(__file__).with_name("trim_dac.spice").write_text("\n".join(lines))
