import numpy as np
from scipy.optimize import least_squares

from model.params import Amplifier1, Amplifier2


class FitError(ValueError):
    pass


def _checked(frequency, *responses):
    frequency = np.asarray(frequency, dtype=float).real
    if frequency.ndim != 1 or len(frequency) < 4 or np.any(np.diff(frequency) <= 0):
        raise FitError("a fit needs at least four rising frequencies")
    arrays = []
    for response in responses:
        response = np.asarray(response, dtype=complex)
        if response.shape != frequency.shape or not np.all(np.isfinite(response)) or np.any(response == 0):
            raise FitError("a response is missing points, zero or not finite")
        arrays.append(response)
    return frequency, arrays


def response_at(frequency, response, at_hz=10e3):
    """A response at the sweep point that is at_hz."""
    frequency = np.asarray(frequency).real
    index = int(np.argmin(np.abs(np.log(frequency / at_hz))))
    if abs(frequency[index] / at_hz - 1) > 1e-6:
        raise FitError(f"the sweep has no point at {at_hz:g} Hz")
    return complex(np.asarray(response)[index])


def capacitance(frequency, current, at_hz=10e3):
    """Im(i)/w of the current that 1 V drives, at at_hz."""
    return response_at(frequency, current, at_hz).imag / (2 * np.pi * at_hz)


def _log_residual(model, measured):
    ratio = np.log(model / measured)
    return np.concatenate([ratio.real, ratio.imag])


def fit_a1(frequency, loads_f, responses, top_hz=30e6):
    """gm, go, own output capacitance and one pole past crossover, from A1 into two or more known loads.

    A1(s) = gm/(go + s (Cout + CL)) / (1 + s/wp), fitted on log gain and phase up to top_hz.
    """
    frequency, responses = _checked(frequency, *responses)
    if len(responses) != len(loads_f) or len(set(loads_f)) < 2:
        raise FitError("A1 needs responses into at least two unequal loads")
    keep = frequency <= top_hz
    s = 2j * np.pi * frequency[keep]
    measured = [response[keep] for response in responses]

    gain = np.abs(measured[0][0])
    # above the dominant pole |A| w C is gm
    rolling = np.abs(measured[0]) < gain / 10
    if not np.any(rolling):
        raise FitError("A1's gain does not roll off inside the sweep")
    gm = float(np.median(np.abs(measured[0][rolling]) * np.abs(s[rolling]) * loads_f[0]))
    start = [np.log(gm), np.log(gm / gain), 0.0, np.log(frequency[keep][-1])]

    def model(x, load):
        gm, go, cout, pole = np.exp(x[0]), np.exp(x[1]), x[2] * 1e-12, np.exp(x[3])
        return gm / (go + s * (cout + load)) / (1 + s / (2 * np.pi * pole))

    def residual(x):
        return np.concatenate([_log_residual(model(x, load), response) for load, response in zip(loads_f, measured)])

    result = least_squares(residual, start, x_scale=[1, 1, 0.1, 1])
    if not result.success:
        raise FitError(f"A1's fit did not converge: {result.message}")
    gm, go, cout, pole = np.exp(result.x[0]), np.exp(result.x[1]), result.x[2] * 1e-12, np.exp(result.x[3])
    if cout < 0:
        raise FitError(f"A1's own output capacitance fits negative, {cout * 1e15:.1f} fF")
    worst = max(_worst_db(model(result.x, load), response) for load, response in zip(loads_f, measured))
    return Amplifier1(gm_s=float(gm), go_s=float(go), cout_f=float(cout), pole_hz=float(pole)), worst


def fit_a2(frequency, response, bottom_hz=10.0, top_hz=10e6):
    """A2(s) = A0 (1 + s/wz)/((1 + s/wp1)(1 + s/wp2)), fitted on log gain and phase from bottom_hz to top_hz."""
    frequency, (response,) = _checked(frequency, response)
    keep = (frequency >= bottom_hz) & (frequency <= top_hz)
    if np.count_nonzero(keep) < 8:
        raise FitError("A2's sweep holds too few points in its band")
    s = 2j * np.pi * frequency[keep]
    measured = response[keep]

    gain = np.abs(measured[0])
    phase = np.unwrap(np.angle(measured))
    below = np.nonzero(phase < phase[0] - np.pi / 4)[0]
    if not len(below):
        raise FitError("A2's phase does not fall by 45 degrees inside the sweep")
    pole1 = frequency[keep][below[0]]
    unity = gain * pole1
    start = np.log([gain, pole1, 3 * unity, 10 * unity])

    def model(x):
        gain, pole1, pole2, zero = np.exp(x)
        return gain * (1 + s / (2 * np.pi * zero)) / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))

    bounds = (np.log([1.0, 1e-2, 1e3, 1e3]), np.log([1e8, 1e9, 1e11, 1e11]))
    result = least_squares(lambda x: _log_residual(model(x), measured), start, bounds=bounds)
    if not result.success:
        raise FitError(f"A2's fit did not converge: {result.message}")
    gain, pole1, pole2, zero = np.exp(result.x)
    amplifier = Amplifier2(gain=float(gain), pole1_hz=float(pole1), pole2_hz=float(pole2), zero_hz=float(zero))
    return amplifier, _worst_db(model(result.x), measured)


def fit_reset(frequency, vint, vh, x, returned, h_top_hz=1e3, coupling_band_hz=(1e3, 3e4)):
    """G, k, the zero of H and the vint-to-iin capacitance of the reset loop cell, and H's fit error.

    H = -(vh - x)/vint is fitted as k (1 + wz/s) up to h_top_hz, linear in k and k wz, and G is the
    median of -i/(vh - x) over the same band. What the returned current holds beyond G times the
    measured H, between H's zero and its amplifier's roll-off, is the cell's own capacitance between
    vint and iin.
    """
    frequency, (vint, vh, x, returned) = _checked(frequency, vint, vh, x, returned)
    low = frequency <= h_top_hz
    band = (frequency >= coupling_band_hz[0]) & (frequency <= coupling_band_hz[1])
    if np.count_nonzero(low) < 4 or not np.any(band):
        raise FitError("the reset loop's sweep does not cover its bands")

    h = -(vh - x) / vint
    s = 2j * np.pi * frequency[low]
    weight = 1 / np.abs(h[low])
    basis = np.stack([np.ones_like(s), 1 / s], axis=1) * weight[:, None]
    target = h[low] * weight
    stacked = np.concatenate([basis.real, basis.imag])
    values = np.concatenate([target.real, target.imag])
    (k, k_wz), *_ = np.linalg.lstsq(stacked, values, rcond=None)
    if k <= 0 or k_wz <= 0:
        raise FitError(f"H does not fit k (1 + wz/s) with both positive: k = {k:.3g}, k wz = {k_wz:.3g}")

    g = float(np.median((-returned[low] / (vh[low] - x[low])).real))
    if g <= 0:
        raise FitError(f"the transdiodes' conductance reads {g:.3g} S")

    excess = returned[band] / vint[band] - g * h[band]
    coupling = float(np.median(excess.imag / (2 * np.pi * frequency[band])))
    point = {"g_s": g, "k": float(k), "zero_hz": float(k_wz / k / (2 * np.pi)), "coupling_f": coupling}
    return point, _worst_db(k + k_wz / s, h[low])


def _worst_db(model, measured):
    return float(np.max(np.abs(20 * np.log10(np.abs(model / measured)))))
