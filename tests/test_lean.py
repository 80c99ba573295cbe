from pathlib import Path

import pytest

from layout.lean import NetlistError, lean, main

CASE = Path(__file__).parent / "cases" / "lean" / "block.spice"


def test_drops_only_devices_with_drain_gate_and_source_on_one_net():
    text, dropped = lean(CASE.read_text())
    assert dropped == 2
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "XC"]
    # the kickback-style device (drain and source on a, gate on clk) and the resistor stay
    assert names == ["X1", "X2", "X4", "Cw0"]


def test_writes_the_copy_with_its_count(tmp_path, capsys):
    source = tmp_path / "extracted"
    source.mkdir()
    (source / "block.spice").write_text(CASE.read_text())
    main([str(source), str(tmp_path / "lean"), "block"])
    written = (tmp_path / "lean" / "block.spice").read_text()
    assert "2 shorted dummies left out" in written.splitlines()[0]
    assert written.count("sg13_lv_") == 2


@pytest.mark.parametrize("text", [
    "X0 a a a a sg13_lv_nmos w=1u l=1u\n.ends block\n",
    ".subckt block a vss\nX0 a a a a sg13_lv_nmos w=1u l=1u\n",
    ".subckt block a vss\nX0 a a a a sg13_lv_nmos\n+ w=1u l=1u\n.ends block\n",
])
def test_garbled_netlists_fail(text):
    with pytest.raises(NetlistError):
        lean(text)


def test_missing_extraction_fails(tmp_path):
    with pytest.raises(SystemExit) as stop:
        main([str(tmp_path), str(tmp_path / "lean"), "block"])
    assert "block.spice" in str(stop.value)
