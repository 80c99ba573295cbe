import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parents[1] / "doc"))
import plot_datasheet  # noqa: E402

CASES = Path(__file__).parent / "cases"
GOOD = CASES / "datasheet"
GARBLED = CASES / "datasheet_garbled"

READERS = [plot_datasheet.read_loop, plot_datasheet.read_noise, plot_datasheet.read_trim,
           plot_datasheet.read_calibration, plot_datasheet.read_cells, plot_datasheet.read_chop_density,
           plot_datasheet.read_chopped, plot_datasheet.read_power_down, plot_datasheet.read_values]


def test_loop_columns():
    loop = plot_datasheet.read_loop(GOOD)
    assert loop["frequency"] == [10, 1e3, 1e5, 1e7, 1e9]
    assert loop["gain_db"][1] == 40 and loop["gain_db"][3] == -2
    assert loop["phase_deg"][1] == -45 and loop["phase_deg"][4] == -480


def test_noise_and_calibration_columns():
    noise = plot_datasheet.read_noise(GOOD)
    assert noise["frequency"][2] == 100 and noise["density"][0] == pytest.approx(1.2e-6)
    calibration = plot_datasheet.read_calibration(GOOD)
    assert calibration["time"][3] == pytest.approx(300e-6)
    assert calibration["error"][2] == pytest.approx(-0.2)
    assert calibration["code"] == [0, 32, 48, 44]
    assert calibration["done"][3] == 1.2 and calibration["short"][3] == 0


def test_chopped_columns():
    density = plot_datasheet.read_chop_density(GOOD)
    assert density["frequency"] == [1, 10, 100]
    assert density["straight"][0] == 920 and density["estimate"][2] == 23
    chopped = plot_datasheet.read_chopped(GOOD)
    assert chopped["time"][1] == pytest.approx(515e-6)
    assert chopped["error"][1] == pytest.approx(-0.007) and chopped["code"] == [30, 33, 30]


def test_trim_reach_matches_the_bench():
    # trim bench at tt: reach_up_mv = 4.8179770914, reach_down_mv = 4.8176790652
    trim = plot_datasheet.read_trim(GOOD)
    assert trim["code"] == list(range(64))
    offsets = plot_datasheet.trim_offsets_mv(trim["out"])
    assert offsets[63] == pytest.approx(4.8179770914, abs=1e-6)
    assert offsets[0] == pytest.approx(-4.8176790652, abs=1e-6)
    assert offsets[31] == pytest.approx(-offsets[32])


def test_source_names_extracted_and_schematic_blocks():
    cells = plot_datasheet.read_cells(GOOD)
    assert cells == {"ota_core": True, "bias": False, "trim_dac": False}
    assert plot_datasheet.source_text(cells) == "ota_core extracted; bias, trim_dac schematic"


@pytest.mark.parametrize("reader", READERS)
def test_missing_file_fails(reader, tmp_path):
    with pytest.raises(plot_datasheet.DataError):
        reader(tmp_path)


@pytest.mark.parametrize("reader", READERS)
def test_garbled_file_fails(reader):
    with pytest.raises(plot_datasheet.DataError):
        reader(GARBLED)


def test_power_down_columns():
    power_down = plot_datasheet.read_power_down(GOOD)
    assert power_down["time"][2] == pytest.approx(20e-6)
    assert power_down["error"][3] == pytest.approx(0.45) and power_down["vbt"][1] == pytest.approx(1.04)
    assert power_down["supply"][0] == pytest.approx(7.5e-3) and power_down["supply"][-1] == pytest.approx(64.2)


def test_values_give_the_worst_corner_in_either_order():
    values = plot_datasheet.read_values(GOOD)
    assert plot_datasheet.worst(values, "pd_current") == pytest.approx(0.0227)
    assert plot_datasheet.worst(values, "wake_time") == pytest.approx(19.1)
    reordered = {"wake_time": dict(reversed(list(values["wake_time"].items())))}
    assert plot_datasheet.worst(reordered, "wake_time") == pytest.approx(19.1)
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.worst(values, "wake_shift")


def test_a_block_extracted_by_the_project_counts_as_extracted(tmp_path):
    (tmp_path / "cells.spice").write_text(
        "* The cells of bench power_down\n* bias, extracted by the project\n* bias\n"
        "* ota_core, extracted by the project\n* ota_core\n* sg13g2_buf_1\n")
    cells = plot_datasheet.read_cells(tmp_path)
    assert cells == {"bias": True, "ota_core": True, "sg13g2_buf_1": False}


def test_calibration_prefers_the_first_sample(tmp_path):
    (tmp_path / "calibration" / "tt").mkdir(parents=True)
    assert plot_datasheet.bench_folder(tmp_path, "calibration", "tt", samples=True).name == "tt"
    (tmp_path / "calibration" / "tt_sample_1").mkdir()
    assert plot_datasheet.bench_folder(tmp_path, "calibration", "tt", samples=True).name == "tt_sample_1"
    assert plot_datasheet.bench_folder(tmp_path, "calibration", "tt").name == "tt"
    with pytest.raises(plot_datasheet.DataError):
        plot_datasheet.bench_folder(tmp_path, "loop", "tt")


def test_run_without_benches_exits_nonzero(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit) as failure:
        plot_datasheet.main([str(tmp_path), "test", "--out", str(tmp_path / "png")])
    assert "no run at" in str(failure.value.code)
    assert not (tmp_path / "png").exists()
