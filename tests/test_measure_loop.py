import cmath
import math
import re
import shutil
import subprocess
import sys

import pytest

from verlay.measure import loop
from verlay.measure.table import MeasureError

from conftest import ROOT

DECK = ROOT / "doc" / "runs" / "tian_check.sp"
HEADER = " frequency v_vinj v_vinj i_vinj i_vinj v_iinj v_iinj i_iinj i_iinj\n"


def probe_runs(gain):
    """What the probe reads in both runs on a loop of this return ratio.

    Both sides of the break see 1 S to ground, and the force side is driven
    with 2 * gain times the sense side's voltage, so every term of the formula counts.
    """
    total = 2 + 2 * gain
    return 1 / total, -1 / total, 1 / total, (1 + 2 * gain) / total


def rows(points):
    lines = []
    for frequency, gain in points:
        words = [f"{frequency:.12e}"]
        for value in probe_runs(gain):
            words += [f"{value.real:.12e}", f"{value.imag:.12e}"]
        lines.append(" ".join(words) + "\n")
    return "".join(lines)


def write(folder, case, points, header=HEADER):
    (folder / loop.file_name(case)).write_text(header + rows(points))
    return folder


def poles(gain, *corners):
    def response(frequency):
        value = complex(gain)
        for corner in corners:
            value /= 1 + 1j * frequency / corner
        return value
    return response


def sweep(response, start=1.0, stop=1e9, per_decade=50):
    count = round(per_decade * math.log10(stop / start))
    frequencies = [start * 10 ** (index / per_decade) for index in range(count + 1)]
    return [(frequency, response(frequency)) for frequency in frequencies]


def polar(decibels, degrees):
    return cmath.rect(10 ** (decibels / 20), math.radians(degrees))


TWO_POLE = poles(1000, 1e3, 1e6)
THREE_POLE = poles(1000, 1e3, 1e6, 1e7)
LOADED = poles(500, 1e3, 2e6)


# the formula

@pytest.mark.parametrize("gain", [1000, 0.3 - 2j, -5])
def test_return_ratio_from_both_runs(gain):
    assert loop.return_ratio(*probe_runs(gain)) == pytest.approx(gain, rel=1e-12)


def test_no_loop_gain_fails(tmp_path):
    text = HEADER + " 1e3 0 0 0 0 0 0 0 0\n 1e4 0 0 0 0 0 0 0 0\n"
    (tmp_path / "loop_op.txt").write_text(text)
    with pytest.raises(MeasureError, match="loop gain is 0 at 1000 Hz"):
        loop.measure(tmp_path, ("op",))


def test_infinite_loop_gain_fails(tmp_path):
    text = HEADER + " 1e3 1 0 0 0 0 0 0 0\n 1e4 1 0 0 0 0 0 0 0\n"
    (tmp_path / "loop_op.txt").write_text(text)
    with pytest.raises(MeasureError, match="infinite"):
        loop.measure(tmp_path, ("op",))


# loops known by hand (doc/runs/tian_check.sp)

def test_two_pole_loop(tmp_path, capsys):
    figures = loop.measure(write(tmp_path, "op", sweep(TWO_POLE)), ("op",))
    assert figures["pm_deg_op"] == pytest.approx(51.90, abs=0.01)
    assert figures["ugf_hz_op"] == pytest.approx(786.15e3, rel=1e-4)
    assert figures["gm_db_op"] == pytest.approx(120.0, abs=0.01)
    assert "gm_db_op is the margin at the top of the sweep" in capsys.readouterr().out


def test_three_pole_loop(tmp_path, capsys):
    figures = loop.measure(write(tmp_path, "op", sweep(THREE_POLE)), ("op",))
    assert figures["pm_deg_op"] == pytest.approx(47.48, abs=0.01)
    assert figures["ugf_hz_op"] == pytest.approx(784.41e3, rel=1e-4)
    assert figures["gm_db_op"] == pytest.approx(20.84, abs=0.01)
    assert capsys.readouterr().out == ""


def test_positive_feedback_has_negative_margin(tmp_path):
    figures = loop.measure(write(tmp_path, "op", sweep(poles(-1000, 1e3, 1e6))), ("op",))
    assert figures["pm_deg_op"] < -80


# interpolation and the limits of each search

def test_phase_margin_between_two_points(tmp_path):
    write(tmp_path, "op", [(1e5, polar(6, -100)), (1e6, polar(-6, -120))])
    figures = loop.measure(tmp_path, ("op",))
    assert figures["ugf_hz_op"] == pytest.approx(math.sqrt(1e5 * 1e6), rel=1e-9)
    assert figures["pm_deg_op"] == pytest.approx(70, abs=1e-9)


def test_gain_just_below_unity_at_the_top_crosses(tmp_path):
    write(tmp_path, "op", [(1e3, polar(6, -90)), (1e4, polar(-0.01, -120))])
    figures = loop.measure(tmp_path, ("op",))
    assert figures["ugf_hz_op"] == pytest.approx(1e3 * 10 ** (6 / 6.01), rel=1e-9)


def test_gain_just_above_unity_at_the_top_fails(tmp_path):
    write(tmp_path, "op", [(1e3, polar(6, -90)), (1e4, polar(0.01, -120))])
    with pytest.raises(MeasureError, match="never falls through 0 dB between 1000 and 10000 Hz"):
        loop.measure(tmp_path, ("op",))


def test_gain_below_unity_throughout_fails(tmp_path):
    write(tmp_path, "op", [(1e3, polar(-0.01, -90)), (1e4, polar(-20, -120))])
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        loop.measure(tmp_path, ("op",))


def test_gain_that_only_rises_through_unity_fails(tmp_path):
    write(tmp_path, "op", [(1e3, polar(-6, -90)), (1e4, polar(6, -120))])
    with pytest.raises(MeasureError, match="never falls through 0 dB"):
        loop.measure(tmp_path, ("op",))


def test_least_margin_of_several_unity_crossings(tmp_path):
    points = [(1e3, polar(6, -90)), (1e4, polar(-6, -100)), (1e5, polar(6, -140)), (1e6, polar(-6, -160))]
    figures = loop.measure(write(tmp_path, "op", points), ("op",))
    assert figures["pm_deg_op"] == pytest.approx(30, abs=1e-9)
    assert figures["ugf_hz_op"] == pytest.approx(math.sqrt(1e3 * 1e4), rel=1e-9)


def test_phase_just_past_minus_180_at_the_top_is_a_crossing(tmp_path, capsys):
    points = [(1e3, polar(20, -100)), (1e4, polar(-20, -150)), (1e5, polar(-40, -180.01))]
    figures = loop.measure(write(tmp_path, "op", points), ("op",))
    assert figures["gm_db_op"] == pytest.approx(20 + 20 * 30 / 30.01, abs=1e-9)
    assert capsys.readouterr().out == ""


def test_phase_just_short_of_minus_180_is_the_margin_at_the_top(tmp_path, capsys):
    points = [(1e3, polar(20, -100)), (1e4, polar(-20, -150)), (1e5, polar(-40, -179.99))]
    figures = loop.measure(write(tmp_path, "op", points), ("op",))
    assert figures["gm_db_op"] == pytest.approx(40, abs=1e-9)
    note = capsys.readouterr().out
    assert note.startswith("note: ") and "gm_db_op is the margin at the top of the sweep" in note
    assert "=" not in note


def test_least_gain_margin_of_several_phase_crossings(tmp_path):
    points = [(1e3, polar(20, -100)), (1e4, polar(-10, -190)), (1e5, polar(-20, -170)), (1e6, polar(-30, -190))]
    figures = loop.measure(write(tmp_path, "op", points), ("op",))
    assert figures["gm_db_op"] == pytest.approx(-(20 - 30 * (80 / 90)), abs=1e-9)


def test_phase_crossing_below_the_bandwidth_is_not_a_gain_margin(tmp_path, capsys):
    points = [(1e2, polar(80, -170)), (1e3, polar(70, -190)), (1e4, polar(40, -100)), (1e6, polar(-10, -140))]
    figures = loop.measure(write(tmp_path, "op", points), ("op",))
    assert figures["gm_db_op"] == pytest.approx(10, abs=1e-9)
    assert "margin at the top of the sweep" in capsys.readouterr().out


def test_phase_crossing_just_above_the_bandwidth_is_a_gain_margin(tmp_path):
    points = [(1e2, polar(80, -170)), (1e3, polar(70, -190)), (1e4, polar(1, -100)), (1e5, polar(-1, -179)),
              (1e6, polar(-21, -181))]
    figures = loop.measure(write(tmp_path, "op", points), ("op",))
    assert figures["gm_db_op"] == pytest.approx(11, abs=1e-9)


@pytest.mark.parametrize("degrees, margin", [(89.5, 269.5), (90.5, -89.5)])
def test_first_phase_above_90_degrees_reads_as_a_lag(tmp_path, degrees, margin):
    write(tmp_path, "op", [(1e3, polar(6, degrees)), (1e4, polar(-6, degrees))])
    assert loop.measure(tmp_path, ("op",))["pm_deg_op"] == pytest.approx(margin, abs=1e-9)


# the worst of the cases

@pytest.mark.parametrize("order", [("op", "top"), ("top", "op")])
def test_worst_of_cases_in_either_order(tmp_path, order):
    # op has the least phase and gain margins, top the lowest unity-gain frequency
    write(tmp_path, "op", sweep(THREE_POLE))
    write(tmp_path, "top", sweep(LOADED))
    figures = loop.measure(tmp_path, order)
    assert figures["pm_deg"] == figures["pm_deg_op"] == pytest.approx(47.48, abs=0.01)
    assert figures["gm_db"] == figures["gm_db_op"] == pytest.approx(20.84, abs=0.01)
    assert figures["ugf_hz"] == figures["ugf_hz_top"] == pytest.approx(485.87e3, rel=1e-4)
    assert figures["pm_deg_top"] == pytest.approx(76.46, abs=0.01)


@pytest.mark.parametrize("worst", ["op", "bottom"])
def test_worst_case_first_or_last(tmp_path, worst):
    for case in loop.CASES:
        write(tmp_path, case, sweep(THREE_POLE if case == worst else TWO_POLE))
    figures = loop.measure(tmp_path)
    assert figures["pm_deg"] == figures[f"pm_deg_{worst}"] == pytest.approx(47.48, abs=0.01)
    assert figures["gm_db"] == figures[f"gm_db_{worst}"]
    assert figures["ugf_hz"] == figures[f"ugf_hz_{worst}"]


# missing or garbled input fails

def test_missing_case_file_fails(tmp_path):
    write(tmp_path, "op", sweep(TWO_POLE))
    write(tmp_path, "top", sweep(TWO_POLE))
    with pytest.raises(MeasureError, match="loop_bottom.txt"):
        loop.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    text = HEADER + rows(sweep(TWO_POLE, per_decade=2))
    cut = "\n".join(" ".join(line.split()[:-2]) for line in text.splitlines()) + "\n"
    (tmp_path / "loop_op.txt").write_text(cut)
    with pytest.raises(MeasureError, match="no column i_iinj"):
        loop.measure(tmp_path, ("op",))


def test_real_column_fails(tmp_path):
    text = HEADER + rows(sweep(TWO_POLE, per_decade=2))
    lines = [line.split() for line in text.splitlines()]
    for words in lines:
        del words[2]
    (tmp_path / "loop_op.txt").write_text("\n".join(" ".join(words) for words in lines) + "\n")
    with pytest.raises(MeasureError, match="v_vinj is real"):
        loop.measure(tmp_path, ("op",))


def test_garbled_value_fails(tmp_path):
    text = HEADER + rows(sweep(TWO_POLE, per_decade=2))
    lines = text.splitlines()
    lines[3] = lines[3].rsplit(" ", 1)[0] + " 1.0e-3x"
    (tmp_path / "loop_op.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match=":4:"):
        loop.measure(tmp_path, ("op",))


@pytest.mark.parametrize("word", ["nan", "inf"])
def test_non_finite_value_fails(tmp_path, word):
    text = HEADER + rows(sweep(TWO_POLE, per_decade=2))
    lines = text.splitlines()
    lines[2] = lines[2].rsplit(" ", 1)[0] + f" {word}"
    (tmp_path / "loop_op.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not finite"):
        loop.measure(tmp_path, ("op",))


def test_one_point_fails(tmp_path):
    write(tmp_path, "op", [(1e3, 10)])
    with pytest.raises(MeasureError, match="1 frequency, need at least two"):
        loop.measure(tmp_path, ("op",))


def test_header_alone_fails(tmp_path):
    (tmp_path / "loop_op.txt").write_text(HEADER)
    with pytest.raises(MeasureError, match="no data"):
        loop.measure(tmp_path, ("op",))


@pytest.mark.parametrize("frequencies", [(1e3, 1e3), (1e4, 1e3), (0.0, 1e3)])
def test_frequencies_not_rising_fail(tmp_path, frequencies):
    write(tmp_path, "op", [(frequencies[0], polar(6, -90)), (frequencies[1], polar(-6, -120))])
    with pytest.raises(MeasureError, match="not positive and rising"):
        loop.measure(tmp_path, ("op",))


def test_other_scale_than_frequency_fails(tmp_path):
    write(tmp_path, "op", sweep(TWO_POLE, per_decade=2), header=HEADER.replace("frequency", "time"))
    with pytest.raises(MeasureError, match="no column frequency"):
        loop.measure(tmp_path, ("op",))


# the script

def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "verlay.measure.loop", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


def printed(text):
    found = (re.fullmatch(r"(\w+)\s+=\s+(\S+)", line.strip()) for line in text.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


def test_script_prints_worst_and_every_case(tmp_path):
    for case in loop.CASES:
        write(tmp_path, case, sweep(THREE_POLE if case == "top" else TWO_POLE))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert list(figures)[:3] == ["pm_deg", "ugf_hz", "gm_db"]
    assert len(figures) == 3 + 3 * len(loop.CASES)
    assert figures["pm_deg"] == pytest.approx(47.48, abs=0.01)


def test_script_exits_1_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "loop_op.txt" in result.stderr


# the check deck on ngspice

def test_check_deck_against_hand_figures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    deck = subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, check=True)
    lc = printed(deck.stdout)
    assert lc["pm_lc_deg_two"] == pytest.approx(51.90, abs=0.1)
    assert lc["pm_lc_deg_three"] == pytest.approx(47.48, abs=0.1)
    assert lc["gm_lc_db_three"] == pytest.approx(20.84, abs=0.05)

    result = run_script(tmp_path, "two_pole", "three_pole", "loaded", "reversed")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    hand = {"two_pole": (51.90, 786.15e3), "three_pole": (47.48, 784.41e3), "loaded": (76.46, 485.87e3), "reversed": (76.46, 485.87e3)}
    for case, (margin, unity) in hand.items():
        assert figures[f"pm_deg_{case}"] == pytest.approx(margin, abs=0.1), case
        assert figures[f"ugf_hz_{case}"] == pytest.approx(unity, rel=1e-3), case
    assert figures["gm_db_three_pole"] == pytest.approx(20.84, abs=0.05)
    assert "gm_db_two_pole is the margin at the top of the sweep" in result.stdout
    assert "gm_db_three_pole is the margin" not in result.stdout
