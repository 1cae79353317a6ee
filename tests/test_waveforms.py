# ============================================================================
# test_waveforms.py  shared waveform integral
# ============================================================================

import numpy as np
import pytest

from measure.waveforms import MeasureError, integral


def test_integral_of_a_ramp_between_samples():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 1.0, 2.0, 3.0])
    # from 0.5 to 2.5 the ramp averages 1.5 over a width of 2
    assert integral(time, values, 0.5, 2.5) == pytest.approx(3.0)
    assert integral(time, 2 * values, 0.5, 2.5) == pytest.approx(6.0)


def test_integral_keeps_the_sign():
    time = np.array([0.0, 1.0])
    assert integral(time, np.array([-1.0, -1.0]), 0.0, 1.0) == pytest.approx(-1.0)


def test_window_outside_the_waveform_fails():
    time = np.array([0.0, 1.0])
    with pytest.raises(MeasureError, match="hold window"):
        integral(time, np.array([1.0, 1.0]), 0.0, 2.0, "hold window")
