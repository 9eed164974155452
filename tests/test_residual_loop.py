import dataclasses

import numpy as np
import pytest

from duiramp import residual_loop
from duiramp.model import BlockParameters

CLOCKS = 100


def delayed():
    """Ideal blocks with a detector delay, so that the second integrator's search has an overshoot to trim."""
    return dataclasses.replace(BlockParameters.ideal("fast"), delay_s=[1.0e-9], turn_off_s=0.3e-9, lsb_v=2e-3)


def first_order_record(residual_low_mv=0.0, clocks=CLOCKS):
    """The first integrator in a first-order loop over one period of a 0.2 V sine, its bit the sign
    of its previous output, the x difference at the end of each low-bit transfer rising with the
    input from zero at -0.2 V to residual_low_mv at +0.2 V, and 0.5 mV on the high bit."""
    u = 0.2 * np.sin(2 * np.pi * np.arange(clocks) / clocks + 0.3)
    y, x, v = [0.01], [0.0], [0]
    for level in u:
        bit = 1 if y[-1] > 0 else -1
        x_new = residual_low_mv * 1e-3 * (level + 0.2) / 0.4 if bit < 0 else 0.5e-3
        y.append(y[-1] + 0.25 * (level - 0.4 * bit) - 1.75 * x[-1] + 2 * x_new)
        x.append(x_new)
        v.append(bit)
    return {"u": np.concatenate(([np.nan], u)), "v": np.array(v), "y": np.array(y), "x": np.array(x)}


def test_the_fit_finds_the_residual_of_each_bit():
    residuals, left = residual_loop.fit(first_order_record(16.0))
    assert np.polyval(residuals[-1], 0.2) == pytest.approx(16e-3, abs=1e-9)
    assert np.polyval(residuals[-1], -0.2) == pytest.approx(0.0, abs=1e-9)
    assert np.polyval(residuals[1], 0.2) == pytest.approx(0.5e-3, abs=1e-9)
    assert left < 1e-9


def test_a_clean_first_integrator_meets_60_db():
    found = residual_loop.figures(delayed(), first_order_record(0.0))
    assert found["sndr_residual_db"] > 66
    assert found["sndr_residual_db"] == pytest.approx(found["sndr_without_residual_db"], abs=1.0)
    assert found["residual_bit_high_at_+200mv_mv"] == pytest.approx(0.5, abs=1e-6)


def test_a_residual_that_follows_the_input_on_one_bit_fails_60_db():
    """The broken circuit: 16 mV left at x on low-bit transfers at the top of the input, as a first
    integrator whose C1 joins x late leaves it."""
    found = residual_loop.figures(delayed(), first_order_record(16.0))
    assert found["sndr_residual_db"] < 60
    assert found["sndr_without_residual_db"] > 66
    assert found["residual_bit_low_at_+200mv_mv"] == pytest.approx(16.0, abs=1e-6)
    assert found["residual_bit_low_at_-200mv_mv"] == pytest.approx(0.0, abs=1e-6)


def test_records_that_cannot_be_fitted_are_refused():
    record = first_order_record(16.0)
    record["x"][5] = np.nan
    with pytest.raises(residual_loop.FitError):
        residual_loop.fit(record)

    record = first_order_record(16.0)
    record["v"][1:] = 1
    with pytest.raises(residual_loop.FitError):
        residual_loop.fit(record)

    record = first_order_record(16.0)
    record["v"][7] = 0
    with pytest.raises(residual_loop.FitError):
        residual_loop.fit(record)

    record = first_order_record(16.0)
    record["x"] = record["x"][:-1]
    with pytest.raises(residual_loop.FitError):
        residual_loop.fit(record)
