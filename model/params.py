import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODES = 32

# a parasitic read as the difference of two measured capacitances can fall a few aF below zero
PARASITIC_FLOOR_F = 1e-15


class ParameterError(ValueError):
    pass


@dataclass
class Amplifier1:
    gm_s: float
    go_s: float
    cout_f: float
    pole_hz: float


@dataclass
class Amplifier2:
    gain: float
    pole1_hz: float
    pole2_hz: float
    zero_hz: float


@dataclass
class Condition:
    temp_c: float
    vdd_v: float
    rd_ohm: float
    cfd_f: float
    sum_f: float
    ci_f: float
    cin1_f: float
    cin2_f: float
    cd_f: np.ndarray
    cd_top_f: np.ndarray
    cd_bottom_f: np.ndarray
    a1: Amplifier1
    a2: Amplifier2


@dataclass
class ResetPoint:
    idc_a: float
    g_s: float
    k: float
    zero_hz: float
    coupling_f: float


@dataclass
class Noise:
    temp_c: float
    idc_a: float
    code: int
    frequency_hz: np.ndarray
    e1_v: np.ndarray
    e2_v: np.ndarray
    vcm_v: np.ndarray
    vcmi_v: np.ndarray
    vref_v: np.ndarray
    hamp_v: np.ndarray
    reset_a: np.ndarray


@dataclass
class Channel:
    source_f: float
    wire_iin_f: float
    wire_vint_f: float


@dataclass
class Parameters:
    corner: str
    temp_c: float
    vdd_v: float
    channel: Channel
    conditions: list
    reset: list
    noise: Noise
    mismatch: dict

    def condition(self, temp_c=None, vdd_v=None):
        temp_c = self.temp_c if temp_c is None else temp_c
        vdd_v = self.vdd_v if vdd_v is None else vdd_v
        for condition in self.conditions:
            if abs(condition.temp_c - temp_c) < 0.01 and abs(condition.vdd_v - vdd_v) < 1e-4:
                return condition
        raise ParameterError(f"no parameters at {temp_c:g} C and {vdd_v:g} V")

    def reset_point(self, idc_a):
        for point in self.reset:
            if abs(point.idc_a - idc_a) < 1e-13:
                return point
        raise ParameterError(f"no reset loop parameters at {idc_a * 1e9:g} nA")


class _Reader:
    def __init__(self, source):
        self.source = source

    def get(self, table, key, where):
        if not isinstance(table, dict):
            raise ParameterError(f"{self.source}: {where} is not a table")
        if key not in table:
            raise ParameterError(f"{self.source}: missing key {where}.{key}" if where else f"{self.source}: missing key {key}")
        return table[key]

    def number(self, table, key, where, positive=False, minimum=None):
        value = self.get(table, key, where)
        name = f"{where}.{key}" if where else key
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{self.source}: {name} is not a number: {value!r}")
        if not math.isfinite(value):
            raise ParameterError(f"{self.source}: {name} is not finite")
        if positive and value <= 0:
            raise ParameterError(f"{self.source}: {name} must be positive, not {value}")
        if minimum is not None and value < minimum:
            raise ParameterError(f"{self.source}: {name} must be at least {minimum}, not {value}")
        return float(value)

    def array(self, table, key, where, length=None, positive=False, minimum=None):
        value = self.get(table, key, where)
        name = f"{where}.{key}"
        if not isinstance(value, list) or not value:
            raise ParameterError(f"{self.source}: {name} is not a list of numbers")
        if length is not None and len(value) != length:
            raise ParameterError(f"{self.source}: {name} has {len(value)} values, {length} expected")
        if any(isinstance(item, bool) or not isinstance(item, (int, float)) for item in value):
            raise ParameterError(f"{self.source}: {name} holds something that is not a number")
        array = np.array(value, dtype=float)
        if not np.all(np.isfinite(array)):
            raise ParameterError(f"{self.source}: {name} holds a value that is not finite")
        if positive and np.any(array <= 0):
            raise ParameterError(f"{self.source}: {name} holds a value that is not positive")
        if minimum is not None and np.any(array < minimum):
            raise ParameterError(f"{self.source}: {name} holds a value below {minimum}")
        return array


def condition_from_dict(table, source="parameters", where="condition"):
    reader = _Reader(source)
    a1_table = reader.get(table, "a1", where)
    a2_table = reader.get(table, "a2", where)
    return Condition(
        temp_c=reader.number(table, "temp_c", where),
        vdd_v=reader.number(table, "vdd_v", where, positive=True),
        rd_ohm=reader.number(table, "rd_ohm", where, positive=True),
        cfd_f=reader.number(table, "cfd_f", where, minimum=0),
        sum_f=reader.number(table, "sum_f", where, minimum=-PARASITIC_FLOOR_F),
        ci_f=reader.number(table, "ci_f", where, positive=True),
        cin1_f=reader.number(table, "cin1_f", where, minimum=0),
        cin2_f=reader.number(table, "cin2_f", where, minimum=0),
        cd_f=reader.array(table, "cd_f", where, CODES, positive=True),
        cd_top_f=reader.array(table, "cd_top_f", where, CODES, minimum=-PARASITIC_FLOOR_F),
        cd_bottom_f=reader.array(table, "cd_bottom_f", where, CODES, minimum=-PARASITIC_FLOOR_F),
        a1=Amplifier1(**{key: reader.number(a1_table, key, f"{where}.a1", positive=key != "cout_f", minimum=0)
                         for key in Amplifier1.__dataclass_fields__}),
        a2=Amplifier2(**{key: reader.number(a2_table, key, f"{where}.a2", positive=True)
                         for key in Amplifier2.__dataclass_fields__}),
    )


def reset_point_from_dict(table, source="parameters", where="reset point"):
    reader = _Reader(source)
    return ResetPoint(
        idc_a=reader.number(table, "idc_a", where),
        g_s=reader.number(table, "g_s", where, positive=True),
        k=reader.number(table, "k", where, positive=True),
        zero_hz=reader.number(table, "zero_hz", where, positive=True),
        coupling_f=reader.number(table, "coupling_f", where),
    )


def parameters_from_dict(data, source="parameters"):
    reader = _Reader(source)
    if not isinstance(data, dict):
        raise ParameterError(f"{source}: not a table of parameters")

    corner = reader.get(data, "corner", "")
    if not isinstance(corner, str):
        raise ParameterError(f"{source}: corner is not a name")
    temp_c = reader.number(data, "temp_c", "")
    vdd_v = reader.number(data, "vdd_v", "", positive=True)

    channel_table = reader.get(data, "channel", "")
    channel = Channel(**{key: reader.number(channel_table, key, "channel", minimum=0)
                         for key in Channel.__dataclass_fields__})
    if channel.source_f <= 0:
        raise ParameterError(f"{source}: channel.source_f must be positive")

    conditions = [condition_from_dict(table, source, f"conditions[{index}]")
                  for index, table in enumerate(_list(reader, data, "conditions"))]
    reset = [reset_point_from_dict(table, source, f"reset[{index}]")
             for index, table in enumerate(_list(reader, data, "reset"))]

    noise_table = reader.get(data, "noise", "")
    frequency = reader.array(noise_table, "frequency_hz", "noise", positive=True)
    if np.any(np.diff(frequency) <= 0):
        raise ParameterError(f"{source}: noise.frequency_hz does not rise")
    spectra = {key: reader.array(noise_table, key, "noise", len(frequency), minimum=0)
               for key in ("e1_v", "e2_v", "vcm_v", "vcmi_v", "vref_v", "hamp_v", "reset_a")}
    code = reader.number(noise_table, "code", "noise", minimum=0)
    if code != int(code) or code >= CODES:
        raise ParameterError(f"{source}: noise.code {code} is not a code")
    noise = Noise(temp_c=reader.number(noise_table, "temp_c", "noise"),
                  idc_a=reader.number(noise_table, "idc_a", "noise"),
                  code=int(code), frequency_hz=frequency, **spectra)

    mismatch = reader.get(data, "mismatch", "")
    if not isinstance(mismatch, dict):
        raise ParameterError(f"{source}: mismatch is not a table")

    parameters = Parameters(
        corner=corner,
        temp_c=temp_c,
        vdd_v=vdd_v,
        channel=channel,
        conditions=conditions,
        reset=reset,
        noise=noise,
        mismatch=mismatch,
    )
    parameters.condition()
    parameters.reset_point(noise.idc_a)
    return parameters


def _list(reader, data, key):
    value = reader.get(data, key, "")
    if not isinstance(value, list) or not value:
        raise ParameterError(f"{reader.source}: {key} is not a list of tables")
    return value


def load_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"parameter file is missing: {path}")
    try:
        # json reads NaN and Infinity, which the checks below then refuse by name
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise ParameterError(f"{path}: garbled parameter file ({error})") from None
    return parameters_from_dict(data, str(path))
