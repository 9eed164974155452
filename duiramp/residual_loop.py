"""The model's loop with the first integrator's end-of-transfer x difference as its transistors leave it,
fitted on a record of the first integrator's transfers in conversion at the corner (modulator_sine's
whole modulator, duiramp.sine_run).

The block parameters leave out what C1 joining x late does to the first integrator, so the model's
own first transfer cannot show it. Here the first integrator ends each transfer where the
transistors do, and charge conservation at x carries that into y1 as in the model's own step:

    x1[n] = r_v(u[n]) + detector noise
    y1[n] = y1[n-1] + (C1/C2) (u[n] - v[n] Vref) - ((C2 + Cx1)/C2) x1[n-1] + (Ctot/C2) x1[n]

with r_v a cubic in the input for each feedback bit v, fitted on the x difference at the end of each
transfer of the record, and C1's kT/C on the input. Of each x difference, C1/C2 stays in the
integrator: the charge that C1's reset to vcmx takes away. The second integrator, the quantizer and
the second integrator's calibration are the model's own.
"""

import numpy as np

from duiramp import model
from duiramp.model import BOLTZMANN
from duiramp.model_bench import BAND_BINS, NO_TONE_DB, SEED, TONE_BIN
from duiramp.spectrum import RECORD, NoToneError, sndr_db

ORDER = 3            # r_v is a cubic in u
LEVELS = (-0.2, 0.0, 0.2)  # inputs at which the fitted residual is printed, differential volts


class FitError(ValueError):
    pass


def fit(record):
    """r_v of each bit v, as numpy polynomial coefficients (highest power first), and the rms that
    the fits leave, from a record of duiramp.tracking_run.transfers, whose element 0 is the transfer
    before the first judged one."""
    u, v, x = (np.asarray(record[name][1:], float) for name in ("u", "v", "x"))
    if not (u.size == v.size == x.size) or u.size == 0 or not np.all(np.isfinite(np.concatenate((u, x)))):
        raise FitError("the record needs a finite input and x difference on every judged transfer")
    if not np.all(np.isin(v, (-1, 1))):
        raise FitError("a judged transfer has no feedback bit of +1 or -1")
    residuals, left = {}, []
    for bit in (1, -1):
        chosen = v == bit
        if np.count_nonzero(chosen) < 2 * (ORDER + 1):
            raise FitError(f"{np.count_nonzero(chosen)} transfers with bit {bit:+d}, too few for a cubic")
        residuals[bit] = np.polyfit(u[chosen], x[chosen], ORDER)
        left.append(x[chosen] - np.polyval(residuals[bit], u[chosen]))
    return residuals, float(np.sqrt(np.mean(np.concatenate(left) ** 2)))


def simulate(params, residuals, u, seed=SEED):
    """Bits of the loop over the input samples u (differential volts), after the second
    integrator's own calibration in the model."""
    rng = np.random.default_rng(seed)
    search = model.calibrate(params, 2, rng)
    if search["error"]:
        raise FitError(f"the model's second integrator did not calibrate (code {search['code']})")
    tables = model.ramp_tables(params)
    c1, c2, _, cx1, total = model.stage_capacitors(params, 1)
    ktc = np.sqrt(4 * BOLTZMANN * (params.temp_c + 273.15) / c1)
    bits = np.empty(len(u), dtype=int)
    y1 = x1 = y2 = x2 = 0.0
    v = 1
    for n, level in enumerate(u):
        sampled = float(level) + rng.normal(0, ktc)
        x1_new = float(np.polyval(residuals[v], sampled)) + rng.normal(0, params.detector_noise_v)
        y1 = y1 + (c1 / c2) * (sampled - v * params.vref) - ((c2 + cx1) / c2) * x1 + (total / c2) * x1_new
        x1 = x1_new
        second = model._transfer(params, tables, y2, x2, y1, v, search["code"], rng, 2)
        y2, x2 = second.y, second.x
        v = 1 if y2 > params.quantizer_offset_v else -1
        bits[n] = v
    return bits


def sndr(params, residuals, seed=SEED):
    """SNDR at -6 dBFS over 2^14 samples, as model_bench reads the model's."""
    stimulus = model.tone(params, model.HALF_SCALE, TONE_BIN, RECORD)
    bits = simulate(params, residuals, stimulus, seed)
    try:
        return sndr_db(bits, TONE_BIN, BAND_BINS, stimulus)
    except NoToneError:
        return NO_TONE_DB


def figures(params, record):
    residuals, left = fit(record)
    none = {bit: np.zeros(ORDER + 1) for bit in (1, -1)}
    found = {
        "sndr_residual_db": sndr(params, residuals),
        "sndr_without_residual_db": sndr(params, none),
        "residual_fit_rms_mv": left * 1e3,
    }
    for bit, name in ((1, "high"), (-1, "low")):
        for level in LEVELS:
            found[f"residual_bit_{name}_at_{level * 1e3:+.0f}mv_mv"] = float(np.polyval(residuals[bit], level) * 1e3)
    return found
