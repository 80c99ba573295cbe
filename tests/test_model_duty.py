import numpy as np
import pytest

from model.duty import average_current


def test_one_reading_a_second():
    # 70 uA for 100 us once a second over 0.05 uA of standby: 0.05 + 1e-4 * 69.95 uA
    value = average_current(1.0, awake=70.0, standby=0.05, wake_time=50e-6, read_time=50e-6)
    assert value == pytest.approx(0.056995, rel=1e-9)


def test_rates_rise_and_saturate():
    rates = np.array([0.0, 10.0, 1000.0, 1e5])
    values = average_current(rates, awake=70.0, standby=0.1, wake_time=40e-6, read_time=10e-6)
    assert values[0] == pytest.approx(0.1)
    assert values[1] == pytest.approx(0.1 + 10 * 50e-6 * 69.9)
    assert values[2] == pytest.approx(0.1 + 1000 * 50e-6 * 69.9)
    assert values[3] == pytest.approx(70.0)
    assert np.all(np.diff(values) > 0)


def test_standby_and_awake_not_swapped():
    with pytest.raises(ValueError):
        average_current(1.0, awake=0.05, standby=70.0, wake_time=50e-6, read_time=50e-6)


@pytest.mark.parametrize("arguments", [
    dict(rate=-1.0, awake=70.0, standby=0.05, wake_time=50e-6, read_time=50e-6),
    dict(rate=1.0, awake=0.0, standby=0.0, wake_time=50e-6, read_time=50e-6),
    dict(rate=1.0, awake=70.0, standby=0.05, wake_time=50e-6, read_time=0.0),
    dict(rate=1.0, awake=70.0, standby=-0.05, wake_time=50e-6, read_time=50e-6),
])
def test_bad_inputs_fail(arguments):
    with pytest.raises(ValueError):
        average_current(**arguments)
