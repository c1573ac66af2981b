import numpy as np


def laplace(frequency_hz):
    return 2j * np.pi * np.asarray(frequency_hz, dtype=float)


def a1_gain(s, amplifier, load_f):
    # a single-stage OTA into its own output capacitance and the load, with one pole past its crossover
    return amplifier.gm_s / (amplifier.go_s + s * (amplifier.cout_f + load_f)) / (1 + s / (2 * np.pi * amplifier.pole_hz))


def a2_gain(s, amplifier):
    # fitted with A2's real load: 5 pF, the out wire and Rd || Cfd to the summing node
    zero = 1 + s / (2 * np.pi * amplifier.zero_hz)
    poles = (1 + s / (2 * np.pi * amplifier.pole1_hz)) * (1 + s / (2 * np.pi * amplifier.pole2_hz))
    return amplifier.gain * zero / poles


def reset_h(s, point):
    # H(s) = k (1 + wz/s)
    return point.k * (1 + 2 * np.pi * point.zero_hz / s)


def reset_admittance(s, point):
    # current returned into iin per volt at vint, with the cell's own vint-to-iin capacitance
    return point.g_s * reset_h(s, point) + s * point.coupling_f


def input_capacitance(parameters, condition):
    """Everything on iin but Ci: the source, A1's input and the iin wire."""
    channel = parameters.channel
    return channel.source_f + condition.cin1_f + channel.wire_iin_f


def integrator_terms(s, parameters, condition, code, point):
    """beta1, A1(s) and the reset loop gain L(s) = G H(s)/(s Ci)."""
    ci = condition.ci_f
    beta1 = ci / (ci + input_capacitance(parameters, condition))
    # A1 drives Ci, Cd into the virtual ground, the bank's top plate and the vint wire
    load = ci + condition.cd_f[code] + condition.cd_top_f[code] + parameters.channel.wire_vint_f
    a1 = a1_gain(s, condition.a1, load)
    loop = reset_admittance(s, point) / (s * ci)
    return beta1, a1, loop


def feedback_admittance(s, condition):
    return 1 / condition.rd_ohm + s * condition.cfd_f


def beta2(s, condition, code):
    """A2's feedback factor, Rd || Cfd against Cd and everything else on the summing node."""
    yf = feedback_admittance(s, condition)
    summing = condition.cd_f[code] + condition.cd_bottom_f[code] + condition.cin2_f + condition.sum_f
    return yf / (yf + s * summing)


def integrator_error(s, parameters, condition, code, point):
    """1/(1 + 1/(A1 beta1) + L): the integrator's departure from -1/(s Ci)."""
    beta1, a1, loop = integrator_terms(s, parameters, condition, code, point)
    return 1 / (1 + 1 / (a1 * beta1) + loop)


def differentiator_error(s, condition, code):
    """1/(1 + 1/(A2 beta2)): the differentiator's departure from -s Cd/Yf."""
    return 1 / (1 + 1 / (a2_gain(s, condition.a2) * beta2(s, condition, code)))


def transimpedance(frequency_hz, parameters, code, condition=None, point=None):
    """Zt = Rd Cd/Ci / (1 + s Rd Cfd), times the integrator's and the differentiator's errors."""
    condition = parameters.condition() if condition is None else condition
    point = parameters.reset_point(0.0) if point is None else point
    s = laplace(frequency_hz)
    ideal = condition.cd_f[code] / condition.ci_f / feedback_admittance(s, condition)
    return ideal * integrator_error(s, parameters, condition, code, point) * differentiator_error(s, condition, code)


def highpass_corner_hz(condition, point):
    """Where the reset loop gain k G/(s Ci) falls to one, above its zero."""
    return point.k * point.g_s / (2 * np.pi * condition.ci_f)


def error_db(model, transistors):
    """20 log10 of the model's magnitude over the transistors'."""
    return float(20 * np.log10(abs(model) / abs(transistors)))


def worst_db(errors):
    """The largest magnitude among signed errors."""
    errors = list(errors)
    if not errors:
        raise ValueError("no errors to judge")
    return max(abs(error) for error in errors)
