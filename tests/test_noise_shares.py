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
    assert roles["x0"] == "pair" and roles["x6"] == "pair"
    assert roles["x1"] == "load" and roles["x3"] == "load"
    assert roles["x105"] == "degeneration"
    assert roles["x4"] == "chopper" and roles["x69"] == "chopper"
    assert roles["x2"] == "ota_other" and roles["x10"] == "ota_other"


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


def test_chopper_switches_have_their_own_line():
    roles = noise_shares.core_roles(CELLS)
    assert roles["xsi1"] == roles["xci1"] == roles["xs2a"] == roles["xs3a"] == "chopper"
    assert roles["xm3"] == roles["xm4"] == "load" and roles["xm6"] == "ota_other"


def band_powers(**lines):
    powers = dict.fromkeys(noise_shares.LINES, 0.0)
    powers.update(lines)
    return powers


def test_chopped_lines_take_their_density_at_the_chopping_frequency():
    # pair 2 uV in the band and 0.1 uV in the 1 kHz window; rg 0.5 uV in the band
    band = band_powers(pair=4e-12, rg=0.25e-12, dac=1e-12)
    window = band_powers(pair=1e-14, rg=0.36e-12)
    estimate = noise_shares.chopped(band, (1.0, 1e3), window, (49.5e3, 50.5e3))
    assert estimate == pytest.approx(1e6 * (0.25e-12 + 1e-14 * 0.999) ** 0.5, rel=1e-9)
    # the runs the other way round give another answer
    swapped = noise_shares.chopped(window, (1.0, 1e3), band, (49.5e3, 50.5e3))
    assert swapped == pytest.approx(1e6 * (0.36e-12 + 5e-12 * 0.999) ** 0.5, rel=1e-9)


def test_chopped_estimate_scales_with_the_band():
    window = band_powers(pair=1e-14)
    wide = noise_shares.chopped(band_powers(), (1.0, 1e3), window, (49.5e3, 50.5e3))
    narrow = noise_shares.chopped(band_powers(), (0.5, 100.0), window, (49.5e3, 50.5e3))
    assert wide / narrow == pytest.approx((999 / 99.5) ** 0.5, rel=1e-9)


def test_chopped_estimate_without_a_window_fails():
    with pytest.raises(ValueError):
        noise_shares.chopped(band_powers(), (1.0, 1e3), band_powers(), (50e3, 50e3))


def test_density_point_replaces_the_chopped_lines():
    # at 10 Hz the window is 2 Hz wide: pair 4e-15 V2 there (44.7 nV/rtHz), rg 2e-16 (10 nV/rtHz)
    point = band_powers(pair=4e-15, rg=2e-16)
    window = band_powers(pair=1e-15, rg=7e-15)
    straight, estimate = noise_shares.densities(10, point, window, (49.5e3, 50.5e3))
    assert straight == pytest.approx(1e9 * (4.2e-15 / 2) ** 0.5, rel=1e-9)
    assert estimate == pytest.approx(1e9 * (1e-16 + 1e-18) ** 0.5, rel=1e-9)


def run_main(monkeypatch, capsys, tmp_path, cells, deck, summaries=("chop", "eeg"), arguments=("--chopped",)):
    (tmp_path / "noise_summary.txt").write_text(SUMMARY)
    for name in summaries:
        (tmp_path / f"noise_summary_{name}.txt").write_text(SUMMARY)
    for point_hz in noise_shares.DENSITY_POINTS:
        (tmp_path / f"noise_density_{point_hz}").write_text(SUMMARY)
    (tmp_path / "cells.spice").write_text(cells)
    (tmp_path / "run.sp").write_text(deck)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(sys, "argv", ["noise_shares.py", *arguments])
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
    # the pair's 5 uV over the 1 kHz window stands for 999 Hz of band; rg keeps its 1 uV
    assert f"chop_noise_uvrms = {(1 + 25 * 0.999) ** 0.5:.4g}\n" in out
    assert f"chop_noise_eeg_uvrms = {(1 + 25 * 0.0995) ** 0.5:.4g}\n" in out
    rows = (tmp_path / "chop_noise_density.txt").read_text().splitlines()
    assert len(rows) == 1 + len(noise_shares.DENSITY_POINTS)
    # at 1 Hz the window is 0.2 Hz wide: 26 pV2 over it, against rg's 1 pV2 over it and the pair's
    # 25 pV2 over the 1 kHz window
    assert rows[1].split() == ["1", f"{1e3 * (26 / 0.2) ** 0.5:.5g}", f"{1e3 * (1 / 0.2 + 25 / 1000) ** 0.5:.5g}"]


def test_missing_chopped_summary_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(OSError):
        run_main(monkeypatch, capsys, tmp_path, FEEDBACK, CELLS, summaries=("eeg",))


def test_shares_alone_need_no_chopped_runs(monkeypatch, capsys, tmp_path):
    out = run_main(monkeypatch, capsys, tmp_path, FEEDBACK, CELLS, summaries=(), arguments=())
    assert "noise_pair_uvrms = 5\n" in out and "chop_noise" not in out
    assert not (tmp_path / "chop_noise_density.txt").exists()


def test_unknown_argument_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, FEEDBACK, CELLS, arguments=("--chop",))


def test_core_in_neither_file_fails(monkeypatch, capsys, tmp_path):
    with pytest.raises(ValueError):
        run_main(monkeypatch, capsys, tmp_path, FEEDBACK, CELLS.replace("ota_core", "other_core"))
