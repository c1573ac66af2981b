from dataclasses import dataclass

import numpy as np

from model.channel import (
    beta2,
    differentiator_error,
    input_capacitance,
    integrator_error,
    laplace,
    reset_h,
    transimpedance,
)

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
TERMS = ("rd", "a1", "a2", "reset", "references", "hamp")


@dataclass
class NoiseTerms:
    frequency_hz: np.ndarray
    rd: np.ndarray
    a1: np.ndarray
    a2: np.ndarray
    reset: np.ndarray
    references: np.ndarray
    hamp: np.ndarray

    @property
    def total(self):
        return np.sqrt(sum(getattr(self, term) ** 2 for term in TERMS))


def spectrum(noise, name, frequency_hz):
    """A measured density at other frequencies, straight lines in log-log between the points."""
    values = getattr(noise, name)
    logs = np.log(np.maximum(values, 1e-300))
    return np.exp(np.interp(np.log(frequency_hz), np.log(noise.frequency_hz), logs))


def a2_noise_gain(s, condition, code):
    """Output per volt at A2's positive input: D2/beta2."""
    return differentiator_error(s, condition, code) / beta2(s, condition, code)


def input_noise(frequency_hz, parameters, code=None, condition=None):
    """Input current noise of each term, in A/rtHz, at the noise point's DC input."""
    noise = parameters.noise
    code = noise.code if code is None else code
    condition = parameters.condition() if condition is None else condition
    point = parameters.reset_point(noise.idc_a)
    frequency_hz = np.atleast_1d(np.asarray(frequency_hz, dtype=float))
    s = laplace(frequency_hz)
    zt = np.abs(transimpedance(frequency_hz, parameters, code, condition, point))

    # Rd's current noise reaches out through Rd itself, so only the integrator's error is left
    thermal = np.sqrt(4 * BOLTZMANN * (noise.temp_c + KELVIN) / condition.rd_ohm)
    rd = thermal * condition.ci_f / condition.cd_f[code] / np.abs(integrator_error(s, parameters, condition, code, point))

    # e1 against Cs + Ci + Cin1, whatever A1's gain
    capacitance = input_capacitance(parameters, condition) + condition.ci_f
    a1 = spectrum(noise, "e1_v", frequency_hz) * np.abs(s) * capacitance

    a2_gain = np.abs(a2_noise_gain(s, condition, code))
    a2 = spectrum(noise, "e2_v", frequency_hz) * a2_gain / zt

    vcm = spectrum(noise, "vcm_v", frequency_hz) * a2_gain / zt
    vcmi = spectrum(noise, "vcmi_v", frequency_hz) * np.abs(s) * capacitance
    vref = spectrum(noise, "vref_v", frequency_hz) * point.g_s * np.abs(reset_h(s, point))
    references = np.sqrt(vcm ** 2 + vcmi ** 2 + vref ** 2)

    reset = spectrum(noise, "reset_a", frequency_hz)
    hamp = spectrum(noise, "hamp_v", frequency_hz) * point.g_s

    return NoiseTerms(frequency_hz, rd, a1, a2, reset, references, hamp)
