import math
import random
import subprocess
import sys

import pytest

from verlay.measure import thd
from verlay.measure.table import MeasureError

from conftest import ROOT

OMEGA = 2 * math.pi * 1e3
LEVEL = 2.0


def uniform(stop=5e-3, step=1e-6):
    return [index * step for index in range(round(stop / step) + 1)]


def uneven(stop=5e-3, seed=1):
    """Steps drawn between 0.2 and 1.8 us, as a transient's timestep control might leave them."""
    draw = random.Random(seed)
    times = [0.0]
    while times[-1] < stop:
        times.append(min(stop, times[-1] + draw.uniform(0.2e-6, 1.8e-6)))
    return times


def wave(*harmonics):
    """LEVEL plus (order, amplitude, phase in degrees) terms of 1 kHz."""
    def value(time):
        return LEVEL + sum(amplitude * math.sin(order * OMEGA * time + math.radians(phase))
                           for order, amplitude, phase in harmonics)
    return value


def write(folder, times, signal, header=" time            out_v          "):
    lines = [header]
    for time in times:
        value = signal(time) if callable(signal) else signal
        lines.append(f" {time:.15e}  {value:.15e} ")
    (folder / thd.FILE).write_text("\n".join(lines) + "\n")
    return folder


def lines_of(folder):
    return (folder / thd.FILE).read_text().splitlines()


def rewrite(folder, lines):
    (folder / thd.FILE).write_text("\n".join(lines) + "\n")


# figures

def test_pure_sine(tmp_path):
    figures = thd.measure(write(tmp_path, uniform(), wave((1, 0.5, 0))))
    assert figures["thd_pct"] < 1e-4
    assert figures["h1_mv"] == pytest.approx(500, rel=1e-5)


def test_second_and_third_harmonics_by_hand(tmp_path):
    # 100 * sqrt(0.02^2 + 0.01^2) / 1 = 2.2361 %
    figures = thd.measure(write(tmp_path, uniform(), wave((1, 1, 0), (2, 0.02, 30), (3, 0.01, -70))))
    assert figures["thd_pct"] == pytest.approx(100 * math.sqrt(0.02**2 + 0.01**2), rel=1e-4)
    assert figures["h1_mv"] == pytest.approx(1000, rel=1e-5)


def test_polynomial_source_by_hand(tmp_path):
    # s + 0.1 s^2 + 0.05 s^3 with s = sin(wt): h1 = 1 + 0.0375, h2 = 0.05, h3 = 0.0125
    def signal(time):
        s = math.sin(OMEGA * time)
        return s + 0.1 * s * s + 0.05 * s**3
    figures = thd.measure(write(tmp_path, uniform(), signal))
    assert figures["thd_pct"] == pytest.approx(100 * math.sqrt(0.05**2 + 0.0125**2) / 1.0375, rel=1e-4)
    assert figures["h1_mv"] == pytest.approx(1037.5, rel=1e-5)


def test_ninth_harmonic_counts(tmp_path):
    figures = thd.measure(write(tmp_path, uniform(), wave((1, 1, 0), (9, 0.03, 0))))
    assert figures["thd_pct"] == pytest.approx(3.0, rel=1e-3)


def test_tenth_harmonic_is_left_out(tmp_path):
    figures = thd.measure(write(tmp_path, uniform(), wave((1, 1, 0), (2, 0.01, 0), (10, 0.05, 0))))
    assert figures["thd_pct"] == pytest.approx(1.0, rel=1e-3)


def test_first_period_is_left_out(tmp_path):
    # a start-up step that has died out by 1 ms must not count
    def signal(time):
        return wave((1, 1, 0))(time) + (0.3 if time < 0.9e-3 else 0.0)
    figures = thd.measure(write(tmp_path, uniform(), signal))
    assert figures["thd_pct"] < 1e-4


def test_straight_drift_is_removed(tmp_path):
    # 2 mV/ms, about what the fast corner's gate drift gives at out
    signal = wave((1, 0.42, 0), (2, 0.0003, 20), (3, 0.0001, 0))
    steady = thd.measure(write(tmp_path, uniform(), signal))
    drifting = thd.measure(write(tmp_path, uniform(), lambda time: signal(time) + 2.0 * time))
    assert drifting["thd_pct"] == pytest.approx(steady["thd_pct"], rel=1e-6)
    assert drifting["h1_mv"] == pytest.approx(steady["h1_mv"], rel=1e-9)
    assert steady["thd_pct"] == pytest.approx(100 * math.sqrt(0.0003**2 + 0.0001**2) / 0.42, rel=1e-4)


def test_uneven_steps_match_uniform(tmp_path):
    signal = wave((1, 0.48, 10), (2, 0.0005, 45), (3, 0.0002, 0))
    even = thd.measure(write(tmp_path, uniform(), signal))
    rough = thd.measure(write(tmp_path, uneven(), signal))
    assert rough["thd_pct"] == pytest.approx(even["thd_pct"], rel=1e-3)
    assert rough["h1_mv"] == pytest.approx(even["h1_mv"], rel=1e-5)
    assert even["thd_pct"] == pytest.approx(100 * math.sqrt(0.0005**2 + 0.0002**2) / 0.48, rel=1e-3)


def test_run_ending_exactly_at_five_ms(tmp_path):
    times = uniform()
    assert times[-1] == thd.STOP_S
    thd.measure(write(tmp_path, times, wave((1, 1, 0))))


# a run that does not cover 1 to 5 ms

@pytest.mark.parametrize("stop", [4.99e-3, thd.STOP_S - 2e-12])
def test_run_short_of_five_ms_fails(tmp_path, stop):
    times = uniform(4.9e-3) + [stop]
    with pytest.raises(MeasureError, match="not the last four periods"):
        thd.measure(write(tmp_path, times, wave((1, 1, 0))))


def test_run_within_rounding_of_five_ms(tmp_path):
    times = uniform(4.9e-3) + [thd.STOP_S - 0.5e-12]
    thd.measure(write(tmp_path, times, wave((1, 1, 0))))


def test_run_starting_after_one_ms_fails(tmp_path):
    times = [time for time in uniform() if time >= 1.001e-3]
    with pytest.raises(MeasureError, match="not the last four periods"):
        thd.measure(write(tmp_path, times, wave((1, 1, 0))))


# bad input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="thd.txt"):
        thd.measure(tmp_path)


def test_header_alone_fails(tmp_path):
    (tmp_path / thd.FILE).write_text(" time out_v\n")
    with pytest.raises(MeasureError, match="no data below the header"):
        thd.measure(tmp_path)


@pytest.mark.parametrize("header, missing", [(" time v_out", "out_v"), (" t out_v", "time")])
def test_missing_column_fails(tmp_path, header, missing):
    write(tmp_path, uniform(), wave((1, 1, 0)), header=header)
    with pytest.raises(MeasureError, match=f"no column {missing}"):
        thd.measure(tmp_path)


@pytest.mark.parametrize("word", ["1.98e+00x", "failed", "1.98e+00 2.0"])
def test_garbled_line_fails(tmp_path, word):
    write(tmp_path, uniform(), wave((1, 1, 0)))
    lines = lines_of(tmp_path)
    lines[2500] = f" {2.499e-3:.15e}  {word} "
    rewrite(tmp_path, lines)
    with pytest.raises(MeasureError, match=":2501:"):
        thd.measure(tmp_path)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_value_not_finite_fails(tmp_path, word):
    write(tmp_path, uniform(), wave((1, 1, 0)))
    lines = lines_of(tmp_path)
    lines[3000] = f" {2.999e-3:.15e}  {word} "
    rewrite(tmp_path, lines)
    with pytest.raises(MeasureError, match="not finite"):
        thd.measure(tmp_path)


@pytest.mark.parametrize("time", [1.999e-3, 1.5e-3])
def test_time_not_rising_fails(tmp_path, time):
    # line 2002 holds 2.000 ms, after 1.999 ms
    write(tmp_path, uniform(), wave((1, 1, 0)))
    lines = lines_of(tmp_path)
    lines[2001] = f" {time:.15e}  {LEVEL:.15e} "
    rewrite(tmp_path, lines)
    with pytest.raises(MeasureError, match=":2002: time .* does not rise"):
        thd.measure(tmp_path)


def test_complex_output_fails(tmp_path):
    lines = [" time out_v out_v", " 0.0e+00 1.0e+00 0.0e+00", " 5.0e-03 1.0e+00 0.0e+00"]
    rewrite(tmp_path, lines)
    with pytest.raises(MeasureError, match="out_v is complex"):
        thd.measure(tmp_path)


@pytest.mark.parametrize("signal", [LEVEL, 0.0, wave((2, 0.1, 0), (3, 0.05, 0)), lambda time: LEVEL + 10 * time])
def test_no_fundamental_fails(tmp_path, signal):
    with pytest.raises(MeasureError, match="fundamental at 1000 Hz is zero"):
        thd.measure(write(tmp_path, uniform(), signal))


# the command

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "verlay.measure.thd", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_prints_both_figures(tmp_path):
    write(tmp_path, uniform(), wave((1, 0.5, 0), (2, 0.005, 0)))
    run = command(tmp_path)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    assert figures == pytest.approx({"thd_pct": 1.0, "h1_mv": 500.0}, rel=1e-4)


def test_command_on_short_run_fails(tmp_path):
    write(tmp_path, uniform(4e-3), wave((1, 1, 0)))
    run = command(tmp_path)
    assert run.returncode == 1
    assert "thd.txt" in run.stderr and "not the last four periods" in run.stderr
    assert run.stdout == ""


def test_command_on_absent_folder_fails(tmp_path):
    run = command(tmp_path / "absent")
    assert run.returncode == 1
    assert "does not exist" in run.stderr
    assert run.stdout == ""
