"""The model fails on a missing or garbled simulation output, and on a spread of zero."""
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).parents[1]))
from model import spice, stats  # noqa: E402
from model.spice import SimulationError  # noqa: E402

LOG = """Circuit: test
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
OSDI(debug) n.xdac.xrd.nr1: WARNING: V(i1,c) voltage is greater than specified by vmax
ota_offset = -1.4912866890e-06
cmp_threshold = 1.2500000000e-04
"""


def test_results_are_read():
    values = spice.parse_results(LOG, ["ota_offset", "cmp_threshold"])
    assert values == {"ota_offset": pytest.approx(-1.491286689e-06), "cmp_threshold": 1.25e-4}
    spice.check_log(LOG)


def test_a_missing_result_fails():
    with pytest.raises(SimulationError, match="not found: closed_noise"):
        spice.parse_results(LOG, ["ota_offset", "closed_noise"])


@pytest.mark.parametrize("line", [
    "ota_offset = -1.49e-06.3",
    "ota_offset = nan",
    "ota_offset = ",
    "ota_offset     -1.49e-06",
    "ota_offset = 1e-3 V extra",
])
def test_a_garbled_result_fails(line):
    with pytest.raises(SimulationError):
        spice.parse_results(line + "\n", ["ota_offset"])


def test_a_result_printed_twice_fails():
    with pytest.raises(SimulationError, match="twice"):
        spice.parse_results(LOG + "ota_offset = 1\n", ["ota_offset"])


@pytest.mark.parametrize("line", [
    "Error: no such vector onoise_spectrum",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: cause unrecorded.",
    "tran simulation(s) aborted",
    "Warning: Noise input source vm has no AC value",
    "Error on line 12 or its substitute:",
    "Error: the comparator was unresolved in a trial",
    "Warning from checkvalid: vector absent is not available or has zero length.",
])
def test_a_log_that_reports_a_failure_fails(line):
    with pytest.raises(SimulationError):
        spice.check_log(LOG + line + "\n")


def test_a_singular_matrix_that_gmin_stepping_resolves_passes():
    spice.check_log(LOG + "Warning: singular matrix:  check node xota.a\n\n"
                    "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


def test_a_singular_matrix_left_unresolved_fails():
    with pytest.raises(SimulationError, match="singular"):
        spice.check_log(LOG + "Warning: singular matrix:  check node xota.a\n"
                        "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    with pytest.raises(SimulationError, match="singular"):
        spice.check_log("Warning: singular matrix:  check node xota.a\n" + LOG)


def write(path, text):
    path.write_text(text)
    return path


def test_a_table_is_read(tmp_path):
    path = write(tmp_path / "t.txt", " frequency  inoise_spectrum\n 1 2e-6\n 10 1e-6\n")
    table = spice.read_table(path, ["frequency", "inoise_spectrum"], rows=2)
    assert np.array_equal(table["inoise_spectrum"], [2e-6, 1e-6])


@pytest.mark.parametrize("text, match", [
    (" frequency  inoise_spectrum\n 1 2e-6\n 10 1e-6 x\n", "unparsed|values"),
    (" frequency  inoise_spectrum\n 1 2e-6\n 10 nan\n", "not finite"),
    (" frequency  inoise_spectrum\n 1 2e-6\n", "rows"),
    (" frequency  onoise_spectrum\n 1 2e-6\n 10 1e-6\n", "no column"),
    (" frequency  inoise_spectrum\n", "no data"),
    (" frequency  inoise_spectrum\n 1 2e-6\n 1O 1e-6\n", "unparsed"),
])
def test_a_garbled_table_fails(tmp_path, text, match):
    path = write(tmp_path / "t.txt", text)
    with pytest.raises(SimulationError, match=match):
        spice.read_table(path, ["frequency", "inoise_spectrum"], rows=2)


def test_a_missing_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no data file"):
        spice.read_table(tmp_path / "absent.txt", ["frequency"])


def test_the_header_gets_the_mismatch_sections_and_a_seed(tmp_path):
    library = write(tmp_path / "cornerMOSlv.lib", ".LIB mos_tt\n.ENDL mos_tt\n"
                    ".LIB mos_tt_mismatch\n.ENDL mos_tt_mismatch\n")
    diodes = write(tmp_path / "cornerDIO.lib", ".LIB dio_tt\n.ENDL dio_tt\n")
    header = (f"* tt\n.lib {library} mos_tt\n.lib {diodes} dio_tt\n"
              ".option seed=1 method=gear reltol=1e-4\n.temp 27\n.param vdd=1.2\n")
    text = spice.mismatch_header(header, 205)
    assert f".lib {library} mos_tt_mismatch" in text
    assert f".lib {diodes} dio_tt\n" in text
    assert ".option seed=205 method=gear reltol=1e-4" in text
    assert spice.header_parameter(text, "vdd") == 1.2
    with pytest.raises(SimulationError, match="no MOS library"):
        spice.mismatch_header(f".lib {diodes} dio_tt\n", 1)


def test_a_spread_of_zero_fails():
    assert stats.spread([1.0, 3.0], 2.0, "x") == pytest.approx(1.0)
    with pytest.raises(SimulationError, match="zero"):
        stats.spread([2.0, 2.0, 2.0], 2.0, "the OTA offset")
    groups = 10e-9 * 2.0 ** np.arange(6)
    with pytest.raises(SimulationError, match="zero"):
        stats.unit_spread(np.array([groups, groups]), groups)
    varied = np.array([groups * (1 + 0.01 * np.sin(np.arange(6) + k)) for k in range(4)])
    assert stats.unit_spread(varied, groups) > 0


def test_the_carry_ratio_of_an_ideal_dac_is_one():
    assert stats.carry_ratio(2.0 ** np.arange(6)) == pytest.approx(1.0)


NGSPICE = shutil.which("ngspice")


@pytest.mark.skipif(NGSPICE is None, reason="ngspice is not installed")
def test_ngspice_results_are_read_and_a_missing_vector_fails(tmp_path):
    deck = """divider
v1 a 0 1
r1 a b 1k
r2 b 0 3k
.control
op
let middle = v(b)
print middle
{extra}
.endc
.end
"""
    values = spice.run_deck(tmp_path, "good", deck.format(extra=""), ["middle"])
    assert values["middle"] == pytest.approx(0.75)
    with pytest.raises(SimulationError):
        spice.run_deck(tmp_path, "bad", deck.format(extra="print absent"), ["middle"])
    with pytest.raises(SimulationError, match="not found"):
        spice.run_deck(tmp_path, "short", deck.format(extra=""), ["middle", "other"])
