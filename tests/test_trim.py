import math

import numpy as np
import pytest

from trim.procedure import (
    CODE_MAX,
    SweepError,
    Sweep,
    choose_code,
    gain_at_trim_frequency,
    main,
    read_sweep,
    write_code_raw,
)

CASES = __import__("pathlib").Path(__file__).parent / "cases"

CI = 0.5e-12
CD_FIXED = 15e-12
CD_STEP = 0.32e-12


def response(frequency, rd, code):
    # integrator-differentiator with a 1.8 MHz pole and a 200 Hz reset high-pass
    midband = rd * (CD_FIXED + code * CD_STEP) / CI
    s = 2j * np.pi * frequency
    return midband * (s / (s + 2 * np.pi * 200)) / (1 + s / (2 * np.pi * 1.8e6))


def write_sweep(path, rd, code, points=9):
    frequency = np.linspace(8e3, 12e3, points)
    z = response(frequency, rd, code)
    rows = [f"{f:.6e} {v.real:.9e} {v.imag:.9e}" for f, v in zip(frequency, z)]
    path.write_text("\n".join(rows) + "\n")
    return path


def exact_code(rd):
    return (1e6 * CI / rd - CD_FIXED) / CD_STEP


def sweeps(tmp_path, rd, codes):
    return [read_sweep(write_sweep(tmp_path / f"sweep_{code}.txt", rd, code), code) for code in codes]


def test_reads_known_gain_at_10k(tmp_path):
    sweep = sweeps(tmp_path, 25e3, [16])[0]
    expected = abs(response(np.array([10e3]), 25e3, 16))[0]
    assert gain_at_trim_frequency(sweep) == pytest.approx(expected, rel=2e-4)
    assert expected == pytest.approx(1.0048e6, rel=1e-3)


@pytest.mark.parametrize("rd", [21.5e3, 23e3, 25e3, 27.3e3, 29e3])
def test_code_of_known_gain(tmp_path, rd):
    result = choose_code(*sweeps(tmp_path, rd, [8, 24]))
    assert result.code == math.floor(exact_code(rd) + 0.5)
    assert result.exact_code == pytest.approx(exact_code(rd), abs=0.02)
    assert not result.clamped
    assert result.gain_per_code_ohm == pytest.approx(rd * CD_STEP / CI, rel=1e-3)


def test_unequal_codes_in_both_orders(tmp_path):
    low_first = choose_code(*sweeps(tmp_path, 23e3, [5, 27]))
    high_first = choose_code(*sweeps(tmp_path, 23e3, [27, 5]))
    assert low_first.code == high_first.code == 21
    assert low_first.exact_code == pytest.approx(high_first.exact_code, abs=1e-9)


def test_factor_of_two_moves_the_code(tmp_path):
    first, second = sweeps(tmp_path, 25e3, [8, 24])
    doubled = Sweep(first.code, first.frequency, 2 * first.magnitude)
    with pytest.raises(SweepError, match="does not rise"):
        choose_code(doubled, second)
    halved = choose_code(Sweep(first.code, first.frequency, first.magnitude / 2), second)
    assert halved.code != choose_code(first, second).code


def test_swapped_codes_are_caught(tmp_path):
    first, second = sweeps(tmp_path, 25e3, [8, 24])
    with pytest.raises(SweepError, match="does not rise"):
        choose_code(Sweep(24, first.frequency, first.magnitude), Sweep(8, second.frequency, second.magnitude))


def test_equal_codes_are_refused(tmp_path):
    first = sweeps(tmp_path, 25e3, [8])[0]
    with pytest.raises(SweepError, match="unequal"):
        choose_code(first, first)


@pytest.mark.parametrize("rd, code, clamped", [(15e3, CODE_MAX, True), (36e3, 0, True)])
def test_out_of_range_is_clamped_and_flagged(tmp_path, rd, code, clamped):
    result = choose_code(*sweeps(tmp_path, rd, [8, 24]))
    assert result.code == code
    assert result.clamped is clamped


def test_missing_sweep(tmp_path):
    with pytest.raises(SweepError, match="missing"):
        read_sweep(tmp_path / "absent.txt", 8)


@pytest.mark.parametrize(
    "name, message",
    [
        ("sweep_garbled.txt", "not a number"),
        ("sweep_two_columns.txt", "expected frequency, real and imaginary"),
        ("sweep_falling_frequency.txt", "do not rise"),
        ("sweep_misses_10k.txt", "misses"),
        ("sweep_two_points.txt", "at least 3"),
        ("sweep_empty.txt", "0 points"),
    ],
)
def test_bad_sweeps_are_refused(name, message):
    with pytest.raises(SweepError, match=message):
        read_sweep(CASES / name, 8)


def test_rawfile_levels(tmp_path):
    result = choose_code(*sweeps(tmp_path, 23e3, [8, 24]))
    raw = tmp_path / "code.raw"
    write_code_raw(raw, result, 1.7)
    values = [float(line) for line in raw.read_text().split("Values:")[1].split()[2:]]
    assert values == [21, 0, 1.7, 0.0, 1.7, 0.0, 1.7]


def test_command_line_refuses_a_garbled_sweep(tmp_path, capsys):
    good = write_sweep(tmp_path / "good.txt", 25e3, 24)
    raw = tmp_path / "code.raw"
    status = main(["--sweep", "8", str(CASES / "sweep_garbled.txt"), "--sweep", "24", str(good), "--raw", str(raw)])
    assert status == 1
    assert not raw.exists()
    assert "not a number" in capsys.readouterr().err


def test_command_line_writes_the_code(tmp_path, capsys):
    first = write_sweep(tmp_path / "a.txt", 23e3, 8)
    second = write_sweep(tmp_path / "b.txt", 23e3, 24)
    assert main(["--sweep", "8", str(first), "--sweep", "24", str(second)]) == 0
    assert "trim_code = 21" in capsys.readouterr().out
