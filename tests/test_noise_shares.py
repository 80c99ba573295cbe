import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import noise_shares  # noqa: E402

CASES = Path(__file__).parent / "cases"
SUMMARY = (CASES / "noise_summary.txt").read_text()
CELLS = (CASES / "ota_core_cells.spice").read_text()
EXTRACTED = (CASES / "ota_core_extracted.spice").read_text()
FEEDBACK = """.subckt feedback out inn ref vss
xrf1 out rf1 vss rppd w=0.5u l=39.03u b=0
xrf2 rf1 inn vss rppd w=0.5u l=39.03u b=0
xrg inn ref vss rppd w=0.5u l=39.11u b=0
.ends feedback
"""
FEEDBACK_EXTRACTED = """.subckt feedback out inn ref vss
X0 net_30 inn vss rppd l=39.03u w=0.5u b=0
X1 ref inn vss rppd l=39.11u w=0.5u b=0
X2 out net_30 vss rppd l=39.03u w=0.5u b=0
Cw0 inn net_30 3.6e-17
.ends
"""


def test_pair_adds_in_power():
    total, devices = noise_shares.parse(SUMMARY)
    result = noise_shares.shares(total, devices, noise_shares.core_roles(CELLS),
                                 noise_shares.feedback_roles(FEEDBACK))
    assert result["pair"] == pytest.approx(5.0, rel=1e-6)
    assert result["rg"] == pytest.approx(1.0, rel=1e-6)
    assert result["load"] == 0


def test_extracted_fingers_keep_their_roles():
    roles = noise_shares.core_roles(EXTRACTED)
    assert roles["x0"] == "pair" and roles["x5"] == "pair"
    assert roles["x1"] == "load" and roles["x3"] == "load"
    assert roles["x40"] == "degeneration"
    assert roles["x2"] == "ota_other" and roles["x9"] == "ota_other"


def test_extracted_summary_groups_by_role():
    text = SUMMARY.replace(".xm1.", ".x3.").replace(".xm2.", ".x0.")
    total, devices = noise_shares.parse(text)
    result = noise_shares.shares(total, devices, noise_shares.core_roles(EXTRACTED),
                                 noise_shares.feedback_roles(FEEDBACK))
    assert result["load"] == pytest.approx(3.0, rel=1e-6)
    assert result["pair"] == pytest.approx(4.0, rel=1e-6)


def test_source_suffixes_are_not_devices():
    _, devices = noise_shares.parse(SUMMARY)
    assert "n.xdut.xota.xm1.nsg13_lv_pmos_idid" not in devices
    assert "rsig_top_thermal" not in devices


def test_missing_total_fails():
    text = "\n".join(line for line in SUMMARY.splitlines() if not line.startswith("inoise_total ="))
    with pytest.raises(ValueError):
        noise_shares.parse(text)


def test_entries_that_miss_the_total_fail():
    total, devices = noise_shares.parse(SUMMARY.replace("inoise_total = 5.1e-06", "inoise_total = 1.02e-05"))
    with pytest.raises(ValueError):
        noise_shares.shares(total, devices, noise_shares.core_roles(CELLS),
                                 noise_shares.feedback_roles(FEEDBACK))


def test_garbled_value_fails():
    with pytest.raises(ValueError):
        noise_shares.parse(SUMMARY.replace("= 3e-06", "= 3e-0x6"))


def test_core_device_missing_from_cells_fails():
    total, devices = noise_shares.parse(SUMMARY.replace(".xm2.", ".xm9."))
    with pytest.raises(ValueError):
        noise_shares.shares(total, devices, noise_shares.core_roles(CELLS),
                                 noise_shares.feedback_roles(FEEDBACK))


def test_cells_without_the_core_fail():
    with pytest.raises(ValueError):
        noise_shares.core_roles(CELLS.replace("ota_core", "other_core"))
    with pytest.raises(ValueError):
        noise_shares.core_roles("\n".join(line for line in CELLS.splitlines() if not line.startswith("xm1 ")
                                          and not line.startswith("xm2 ")))


def run_main(monkeypatch, capsys, tmp_path, cells, deck):
    (tmp_path / "noise_summary.txt").write_text(SUMMARY)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["noise_shares.py"])
    noise_shares.main()
    return capsys.readouterr().out


def test_extracted_feedback_keeps_rg_apart():
    roles = noise_shares.feedback_roles(FEEDBACK_EXTRACTED)
    assert roles == {"x0": "rf", "x1": "rg", "x2": "rf"}
    text = SUMMARY.replace(".xfeedback.xrg.", ".xfeedback.x1.")
    total, devices = noise_shares.parse(text)
    result = noise_shares.shares(total, devices, noise_shares.core_roles(CELLS), roles)
    assert result["rg"] == pytest.approx(1.0, rel=1e-6) and result["rf"] == 0


def test_feedback_without_rg_fails():
    with pytest.raises(ValueError):
        noise_shares.feedback_roles(FEEDBACK.replace("xrg inn ref", "xrg inn rf1"))
    with pytest.raises(ValueError):
        noise_shares.feedback_roles(CELLS)


def test_unknown_feedback_device_fails():
    total, devices = noise_shares.parse(SUMMARY.replace(".xfeedback.xrg.", ".xfeedback.x7."))
    with pytest.raises(ValueError):
        noise_shares.shares(total, devices, noise_shares.core_roles(CELLS), noise_shares.feedback_roles(FEEDBACK))


def test_core_found_in_the_deck(monkeypatch, capsys, tmp_path):
    out = run_main(monkeypatch, capsys, tmp_path, FEEDBACK, CELLS)
    assert "noise_pair_uvrms = 5\n" in out and "noise_rg_uvrms = 1\n" in out


def test_core_in_neither_file_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, FEEDBACK, CELLS.replace("ota_core", "other_core"))
