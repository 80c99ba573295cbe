import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "benches"))
import noise_shares  # noqa: E402

CASE = Path(__file__).parent / "cases" / "noise_summary.txt"


def test_pair_adds_in_power():
    total, devices = noise_shares.parse(CASE.read_text())
    result = noise_shares.shares(total, devices)
    assert result["pair"] == pytest.approx(5.0, rel=1e-6)
    assert result["rg"] == pytest.approx(1.0, rel=1e-6)
    assert result["load"] == 0


def test_source_suffixes_are_not_devices():
    _, devices = noise_shares.parse(CASE.read_text())
    assert "n.xdut.xota.xm1.nsg13_lv_pmos_idid" not in devices
    assert "rsig_top_thermal" not in devices


def test_missing_total_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("inoise_total ="))
    with pytest.raises(ValueError):
        noise_shares.parse(text)


def test_entries_that_miss_the_total_fail():
    text = CASE.read_text().replace("inoise_total = 5.1e-06", "inoise_total = 1.02e-05")
    total, devices = noise_shares.parse(text)
    with pytest.raises(ValueError):
        noise_shares.shares(total, devices)


def test_garbled_value_fails():
    text = CASE.read_text().replace("= 3e-06", "= 3e-0x6")
    with pytest.raises(ValueError):
        noise_shares.parse(text)
