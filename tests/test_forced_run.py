import numpy as np
import pytest

from duiramp.forced_run import figures
from duiramp.waveforms import WaveformError
from tests.test_calibration_run import VDD, record


def test_held_code_reads_its_residual():
    result = figures(record(code=np.full(60, 40)), VDD, 60.0)
    assert result["code"] == 40
    assert result["residual_mv"] == pytest.approx(2.0, abs=0.01)


def test_code_that_moves_is_refused():
    with pytest.raises(WaveformError):
        figures(record(), VDD, 60.0)
