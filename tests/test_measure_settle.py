import functools
import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass

import pytest

from verlay.measure import settle
from verlay.measure.table import MeasureError

from conftest import ROOT

DECK = ROOT / "doc" / "runs" / "settle_check.sp"
HEADER = " time out_v select_a select_b mx_ua gain step_a step_b\n"
REFERENCE_HEADER = " time out_v select_a select_b\n"

# the testbench's timeline
FIRST_EDGE = 10e-6
FRAME_EDGE = 60e-6
SLOT = 3.125e-6
SHORT_SKEWS = (0.0, 0.0, 2e-9, 2e-9, -2e-9, -2e-9, 20e-9, 20e-9, -20e-9, -20e-9)
EDGE = 1e-9
GRID = 100e-9
JUDGE_LEAD = 5e-9

TAU = 0.6e-6
GAIN = 1000.0
MIDDLE = 2.0
MX_UA = 0.5
LEVELS = {"full": (3.0, 1.0), "small_top": (3.0, 3.05), "small_bottom": (1.05, 1.0)}


def timeline(skews=SHORT_SKEWS, first=FIRST_EDGE, frame=FRAME_EDGE):
    """Hand-overs as (nominal edge, skew), row B first, and the end of the run."""
    hand_overs = [(first, 0.0)] + [(frame + index * SLOT, skew) for index, skew in enumerate(skews)]
    return hand_overs, frame + len(skews) * SLOT


def select_at(edges, start, time):
    value = start
    for crossing, new in edges:
        if time <= crossing - EDGE / 2:
            break
        if time >= crossing + EDGE / 2:
            value = new
            continue
        return value + (new - value) * (time - crossing + EDGE / 2) / EDGE
    return value


@dataclass(frozen=True)
class Run:
    """A synthetic case. Each row's reference level is its level plus its drift (V/s) times the time.
    In the scan, out_v jumps back to the old row's reference level at each new row's edge and settles
    to the new row's reference with the hand-over's time constant (TAU unless given in taus), and from
    memory_from on it carries memory volts more than that. Mx's current is MX_UA except at the dips,
    single points (time, uA)."""
    levels: tuple
    hand_overs: tuple
    end: float
    taus: tuple = ()
    drifts: tuple = (0.0, 0.0)
    memory: float = 0.0
    memory_from: float = FRAME_EDGE
    dips: tuple = ()

    def reference(self, row, time):
        index = settle.ROWS.index(row)
        return self.levels[index] + self.drifts[index] * time

    def times(self, starts):
        times = {index * GRID for index in range(round(self.end / GRID) + 1)}
        for nominal, skew in self.hand_overs:
            times.update((nominal - EDGE / 2, nominal + EDGE / 2, nominal + skew - EDGE / 2, nominal + skew + EDGE / 2))
            # a point where each slot is judged, as the deck's breakpoints give, at the skew the
            # script reads (20 ns for 19.55 ns, say), and one at the skew itself
            read = settle.skew_of(skew)
            times.add(nominal + min(skew if read is None else read, 0.0) - JUDGE_LEAD)
            times.add(nominal + min(skew, 0.0) - JUDGE_LEAD)
        times.update(start for start, _, _ in starts)
        times.update(time for time, _ in self.dips)
        times.update((self.end - JUDGE_LEAD, self.end))
        return sorted(time for time in times if 0 <= time <= self.end)

    def scan(self):
        edges = {"A": [], "B": []}
        starts = []
        taus = dict(self.taus)
        for number, (nominal, skew) in enumerate(self.hand_overs):
            new_row = "B" if number % 2 == 0 else "A"
            old_row = "A" if new_row == "B" else "B"
            edges[old_row].append((nominal, 0.0))
            edges[new_row].append((nominal + skew, 1.0))
            starts.append((nominal + skew, new_row, taus.get(number, TAU)))
        starts.sort()

        dips = dict(self.dips)
        lines = []
        for time in self.times(starts):
            out = self.reference("A", time)
            for start, new_row, tau in starts:
                if start > time:
                    break
                old_row = "A" if new_row == "B" else "B"
                left = self.reference(old_row, start) - self.reference(new_row, start)
                out = self.reference(new_row, time) + left * math.exp(-(time - start) / tau)
            if time >= self.memory_from:
                out += self.memory
            lines.append((time, out, select_at(edges["A"], 1.0, time), select_at(edges["B"], 0.0, time),
                          dips.get(time, MX_UA)))
        return lines

    def held(self, row):
        return [(time, self.reference(row, time), float(row == "A"), float(row == "B"))
                for time in self.times([])]


@functools.cache
def case_texts(run, gain, steps):
    scan = [HEADER]
    for time, out, select_a, select_b, mx in run.scan():
        scan.append(f" {time:.12e} {out:.12e} {select_a:.12e} {select_b:.12e} {mx:.12e} "
                    f"{gain:.12e} {steps[0]:.12e} {steps[1]:.12e}\n")
    references = {}
    for row in settle.ROWS:
        text = [REFERENCE_HEADER]
        for time, out, select_a, select_b in run.held(row):
            text.append(f" {time:.12e} {out:.12e} {select_a:.12e} {select_b:.12e}\n")
        references[row] = "".join(text)
    return "".join(scan), references


def write_case(folder, case, levels=None, taus=None, hand_overs=None, end=None, gain=GAIN, steps=None, **run):
    levels = levels or LEVELS[case]
    if hand_overs is None:
        hand_overs, end = timeline()
    if steps is None:
        steps = ((levels[0] - MIDDLE) / GAIN, (levels[1] - MIDDLE) / GAIN)
    run = Run(tuple(levels), tuple(hand_overs), end, tuple(sorted((taus or {}).items())),
              **{name: tuple(value) if isinstance(value, list) else value for name, value in run.items()})
    scan, references = case_texts(run, gain, tuple(steps))
    (folder / settle.file_name(case)).write_text(scan)
    for row, text in references.items():
        (folder / settle.file_name(case, row)).write_text(text)
    return folder


def write_all(folder, **changes):
    """Every case, with the keyword arguments of write_case given per case as {case: value}."""
    for case in settle.CASES:
        write_case(folder, case, **{name: value[case] for name, value in changes.items() if case in value})
    return folder


def edit_lines(folder, case, change, reference=None):
    path = folder / settle.file_name(case, reference)
    lines = path.read_text().splitlines()
    change(lines)
    path.write_text("\n".join(lines) + "\n")


def line_at(lines, time):
    """Index of the first data line at or after time."""
    return next(index for index, line in enumerate(lines[1:], start=1) if float(line.split()[0]) >= time)


def set_word(lines, index, position, word):
    words = lines[index].split()
    words[position] = word
    lines[index] = " " + " ".join(words)


# Hand figures of the standard timeline. A slot is judged 5 ns before the next hand-over's first edge,
# so its settling time runs from its own new row's edge to there:
#   slot 1 (B to A, nominal):  3.125 - 0.005 = 3.120 us, 100 exp(-3.120 / 0.6) = 0.5517 %
#   slot 4 (A to B, 2 ns late, then 2 ns early):  3.125 - 0.002 - 0.002 - 0.005 = 3.116 us, 0.5553 %
#   slot 8 (A to B, 20 ns late, then 20 ns early):  3.125 - 0.020 - 0.020 - 0.005 = 3.080 us, 0.5897 %
SETTLING_US = (3.120, 3.120, 3.118, 3.116, 3.120, 3.122, 3.100, 3.080, 3.120, 3.140)


def error(slot, tau_us=0.6):
    return 100 * math.exp(-SETTLING_US[slot - 1] / tau_us)


def test_hand_figures(tmp_path, capsys):
    figures = settle.measure(write_all(tmp_path))
    assert list(figures) == ["error_pct", "stress_error_pct", "idle_frame_error_pct", "drift_uv_per_us", "mx_min_ua",
                             "error_pct_full", "step_v_full", "error_pct_small_top", "step_v_small_top",
                             "error_pct_small_bottom", "step_v_small_bottom"]
    assert figures["error_pct"] == pytest.approx(error(4), rel=1e-4)
    assert figures["stress_error_pct"] == pytest.approx(error(8), rel=1e-4)
    assert figures["idle_frame_error_pct"] == pytest.approx(error(1), rel=1e-4)
    for case in settle.CASES:
        assert figures[f"error_pct_{case}"] == pytest.approx(error(4), rel=1e-4)
    assert figures["step_v_full"] == pytest.approx(-2.0, abs=1e-9)
    assert figures["step_v_small_top"] == pytest.approx(0.05, abs=1e-9)
    assert figures["step_v_small_bottom"] == pytest.approx(-0.05, abs=1e-9)
    assert figures["error_pct"] == pytest.approx(0.5553, abs=1e-4)
    assert figures["stress_error_pct"] == pytest.approx(0.5897, abs=1e-4)
    assert figures["idle_frame_error_pct"] == pytest.approx(0.5517, abs=1e-4)
    assert figures["drift_uv_per_us"] == pytest.approx(0.0, abs=1e-9)
    assert figures["mx_min_ua"] == MX_UA
    # the three cases tie, so the lines name the slot alone
    printed = capsys.readouterr().out
    assert re.search(r"^worst: \w+, A to B, 2 ns late, slot from 69.3750 us$", printed, re.M)
    assert re.search(r"^worst stress: \w+, A to B, 20 ns late, slot from 81.8750 us$", printed, re.M)


def test_value_between_two_points():
    times = [0.0, 1e-6, 1e-6, 3e-6]
    values = [1.0, 2.0, 4.0, 5.0]
    assert settle.at(times, values, 0.25e-6) == pytest.approx(1.25, rel=1e-12)
    assert settle.at(times, values, 2e-6) == pytest.approx(4.5, rel=1e-12)
    assert settle.at(times, values, 3e-6) == 5.0
    with pytest.raises(MeasureError, match="3.1000 us is outside the run"):
        settle.at(times, values, 3.1e-6)


def test_skew_within_half_a_nanosecond_is_read_as_its_case(tmp_path):
    skews = list(SHORT_SKEWS)
    skews[2] = 2.45e-9
    skews[8] = -19.55e-9
    hand_overs, end = timeline(skews)
    figures = settle.measure(write_all(tmp_path, hand_overs={"full": hand_overs}, end={"full": end}))
    assert figures["error_pct_full"] == pytest.approx(error(4), rel=1e-4)


# the worst slot and case, in both orders

@pytest.mark.parametrize("slot", [1, 6])
def test_worst_slot_first_or_last(tmp_path, slot):
    # a time constant of 0.8 us in one judged slot: 100 exp(-3.120 / 0.8) = 2.024 % in slot 1,
    # 100 exp(-3.122 / 0.8) = 2.019 % in slot 6
    figures = settle.measure(write_all(tmp_path, taus={"small_top": {slot: 0.8e-6}}))
    assert figures["error_pct"] == figures["error_pct_small_top"] == pytest.approx(error(slot, 0.8), rel=1e-4)
    assert figures["error_pct_full"] == pytest.approx(error(4), rel=1e-4)
    assert figures["stress_error_pct"] == pytest.approx(error(8), rel=1e-4)


@pytest.mark.parametrize("case", ["full", "small_bottom"])
def test_worst_case_first_or_last(tmp_path, case, capsys):
    figures = settle.measure(write_all(tmp_path, taus={case: {1: 0.8e-6}}))
    assert figures["error_pct"] == figures[f"error_pct_{case}"] == pytest.approx(error(1, 0.8), rel=1e-4)
    assert figures["idle_frame_error_pct"] == pytest.approx(error(1, 0.8), rel=1e-4)
    for other in set(settle.CASES) - {case}:
        assert figures[f"error_pct_{other}"] == pytest.approx(error(4), rel=1e-4)
    assert f"worst: {case}, B to A, nominal, slot from 60.0000 us" in capsys.readouterr().out


@pytest.mark.parametrize("slot", [7, 10])
def test_stress_slots_feed_stress_figure_alone(tmp_path, slot):
    # 100 exp(-3.100 / 0.8) = 2.075 % in slot 7, 100 exp(-3.140 / 0.8) = 1.974 % in slot 10
    figures = settle.measure(write_all(tmp_path, taus={"small_bottom": {slot: 0.8e-6}}))
    assert figures["stress_error_pct"] == pytest.approx(error(slot, 0.8), rel=1e-4)
    assert figures["error_pct"] == pytest.approx(error(4), rel=1e-4)
    assert figures["error_pct_small_bottom"] == pytest.approx(error(4), rel=1e-4)


def test_stress_worst_line_names_the_slot(tmp_path, capsys):
    settle.measure(write_all(tmp_path, taus={"small_top": {9: 0.8e-6}}))
    assert "worst stress: small_top, B to A, 20 ns early, slot from 85.0000 us" in capsys.readouterr().out


# the references: drift cancelled, memory and residue counted

def test_drift_of_both_rows_is_not_counted(tmp_path):
    # 10 uV/us on both rows moves the level by 0.9 mV over the run, 1.8 % of the small steps
    drifts = {case: (10.0, 10.0) for case in settle.CASES}
    figures = settle.measure(write_all(tmp_path, drifts=drifts))
    assert figures["error_pct"] == pytest.approx(error(4), rel=1e-4)
    assert figures["idle_frame_error_pct"] == pytest.approx(error(1), rel=1e-4)
    assert figures["drift_uv_per_us"] == pytest.approx(10.0, rel=1e-6)


@pytest.mark.parametrize("case, row", [("full", "A"), ("full", "B"), ("small_bottom", "A"), ("small_bottom", "B")])
def test_steepest_drift_in_either_row_and_case(tmp_path, case, row, capsys):
    # -8 uV/us in one place and 5 uV/us everywhere else, so the steepest is the negative one
    drifts = {name: (5.0, 5.0) for name in settle.CASES}
    drifts[case] = (-8.0, 5.0) if row == "A" else (5.0, -8.0)
    figures = settle.measure(write_all(tmp_path, drifts=drifts))
    assert figures["drift_uv_per_us"] == pytest.approx(-8.0, rel=1e-6)
    assert f"steepest drift: {case}, row {row}" in capsys.readouterr().out


@pytest.mark.parametrize("memory, slot", [(1e-3, 3), (-1e-3, 4)])
def test_memory_in_the_scan_is_counted(tmp_path, memory, slot):
    # 1 mV more than the references from the frame on is 2 % of the 50 mV step. It adds to what row B
    # leaves when row A takes over (the worst is slot 3, 2 ns late) and takes from it the other way,
    # and the other way round for -1 mV (slot 4).
    figures = settle.measure(write_all(tmp_path, memory={"small_top": memory}))
    assert figures["error_pct"] == figures["error_pct_small_top"] == pytest.approx(error(slot) + 2.0, rel=1e-4)
    assert figures["error_pct_full"] == pytest.approx(error(4), rel=1e-4)
    idle = 2.0 + error(1) if memory > 0 else 2.0 - error(1)
    assert figures["idle_frame_error_pct"] == pytest.approx(idle, rel=1e-4)


def test_memory_before_the_judged_slots_is_not_counted(tmp_path):
    # held only during the frame, 60 us being its end
    write_all(tmp_path, memory={"full": 0.1}, memory_from={"full": 30e-6})
    edit_lines(tmp_path, "full", lambda lines: [
        set_word(lines, index, 1, repr(float(lines[index].split()[1]) - 0.1))
        for index in range(line_at(lines, FRAME_EDGE - EDGE), len(lines))])
    figures = settle.measure(tmp_path)
    assert figures["error_pct_full"] == pytest.approx(error(4), rel=1e-4)


@pytest.mark.parametrize("target", [1.01, 0.99])
def test_residue_either_side_of_one_percent(tmp_path, target):
    # slot 4 settles for 3.116 us, so 100 exp(-3.116 us / tau) = target sets tau
    tau = 3.116e-6 / math.log(100 / target)
    figures = settle.measure(write_all(tmp_path, taus={"small_bottom": {4: tau}}))
    assert figures["error_pct"] == figures["error_pct_small_bottom"] == pytest.approx(target, rel=1e-4)


# a time point at every judged instant

def judged_instant(slot):
    """Where slot N (1 to 10) of the standard timeline is judged."""
    _, skew = timeline()[0][slot + 1] if slot < len(SHORT_SKEWS) else (None, 0.0)
    return FRAME_EDGE + slot * SLOT + min(skew, 0.0) - JUDGE_LEAD


def move_point(lines, time, shift):
    index = line_at(lines, time - 1e-15)
    set_word(lines, index, 0, f"{float(lines[index].split()[0]) + shift:.15e}")


@pytest.mark.parametrize("reference", [None, "A", "B"])
def test_point_just_inside_a_picosecond_of_the_judged_instant(tmp_path, reference):
    write_all(tmp_path)
    edit_lines(tmp_path, "small_top", lambda lines: move_point(lines, judged_instant(4), 0.9e-12), reference)
    figures = settle.measure(tmp_path)
    assert figures["error_pct_small_top"] == pytest.approx(error(4), rel=1e-4)


@pytest.mark.parametrize("reference, shift", [(None, 1.1e-12), ("A", -1.1e-12), ("B", 1.1e-12)])
def test_point_just_past_a_picosecond_from_the_judged_instant_fails(tmp_path, reference, shift):
    write_all(tmp_path)
    edit_lines(tmp_path, "small_top", lambda lines: move_point(lines, judged_instant(4), shift), reference)
    name = settle.file_name("small_top", reference)
    with pytest.raises(MeasureError, match=rf"{name}: the slot judged at 72.4930 us has no time point there"):
        settle.measure(tmp_path)


@pytest.mark.parametrize("slot", [1, 6])
def test_judged_instant_without_a_point_fails_in_the_first_or_last_slot(tmp_path, slot):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: lines.pop(line_at(lines, judged_instant(slot) - 1e-15)))
    with pytest.raises(MeasureError, match=rf"settle_full.txt: the slot judged at {judged_instant(slot) * 1e6:.4f} us"):
        settle.measure(tmp_path)


# Mx's least current in the judged slots

@pytest.mark.parametrize("dips", [{"full": 0.2, "small_top": 0.15}, {"full": 0.15, "small_top": 0.2}])
def test_least_mx_current_in_either_case(tmp_path, dips):
    # a dip 1 us into slot 2 (A to B, nominal) of each case
    at = FRAME_EDGE + SLOT + 1e-6
    figures = settle.measure(write_all(tmp_path, dips={case: [(at, value)] for case, value in dips.items()}))
    assert figures["mx_min_ua"] == pytest.approx(0.15, rel=1e-9)


@pytest.mark.parametrize("slot", [1, 6])
def test_least_mx_current_first_or_last_slot(tmp_path, slot):
    # slot 6 is the last judged slot; 0.1 uA there and 0.12 uA in slot 1, or the other way round
    first = FRAME_EDGE + 1e-6
    last = FRAME_EDGE + 5 * SLOT + 1e-6
    dips = [(first, 0.1), (last, 0.12)] if slot == 1 else [(first, 0.12), (last, 0.1)]
    figures = settle.measure(write_all(tmp_path, dips={"small_bottom": dips}))
    assert figures["mx_min_ua"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("at", [30e-6, FRAME_EDGE + 7 * SLOT + 1e-6, FRAME_EDGE + 3 * SLOT - 3e-9])
def test_mx_current_outside_the_judged_slots_is_not_counted(tmp_path, at):
    # in the frame, in a 20 ns slot, and after slot 3's judged instant
    figures = settle.measure(write_all(tmp_path, dips={"full": [(at, 0.01)]}))
    assert figures["mx_min_ua"] == MX_UA


# the reference files

@pytest.mark.parametrize("row", ["A", "B"])
def test_missing_reference_fails(tmp_path, row):
    write_all(tmp_path)
    (tmp_path / settle.file_name("small_top", row)).unlink()
    with pytest.raises(MeasureError, match=f"settle_small_top_{row.lower()}.txt"):
        settle.measure(tmp_path)


def test_garbled_reference_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: set_word(lines, 40, 1, "2.0.1"), reference="B")
    with pytest.raises(MeasureError, match="settle_full_b.txt:41:"):
        settle.measure(tmp_path)


def test_reference_without_out_v_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: lines.__setitem__(0, REFERENCE_HEADER.replace("out_v", "out").rstrip()),
               reference="A")
    with pytest.raises(MeasureError, match="no column out_v"):
        settle.measure(tmp_path)


def test_reference_of_the_other_row_fails(tmp_path):
    write_all(tmp_path)
    swapped = REFERENCE_HEADER.replace("select_a select_b", "select_b select_a").rstrip()
    edit_lines(tmp_path, "small_bottom", lambda lines: lines.__setitem__(0, swapped), reference="A")
    with pytest.raises(MeasureError, match="settle_small_bottom_a.txt: row B is selected in the reference of row A"):
        settle.measure(tmp_path)


def test_reference_with_the_row_let_go_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: [set_word(lines, index, 3, "0") for index in
                                               range(line_at(lines, 70e-6), line_at(lines, 71e-6))], reference="B")
    with pytest.raises(MeasureError, match="settle_full_b.txt: row B does not hold the column throughout its reference"):
        settle.measure(tmp_path)


def test_reference_taking_the_column_late_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: [set_word(lines, index, 2, "0") for index in
                                               range(1, line_at(lines, 1e-6))], reference="A")
    with pytest.raises(MeasureError, match=r"row A takes the column at 0\.9\d+ us in its reference, after the scan's first row at 0\.0000 us"):
        settle.measure(tmp_path)


def test_reference_that_ends_early_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "small_top", lambda lines: lines.__delitem__(slice(line_at(lines, 80e-6), None)),
               reference="B")
    with pytest.raises(MeasureError, match="us is outside the run"):
        settle.measure(tmp_path)


# the measured step against gain x input step (R6)

@pytest.mark.parametrize("ratio", [1.19, 0.81])
def test_step_just_inside_20_percent(tmp_path, ratio):
    # the output steps by -2 V, and the expected step is -2 V / ratio
    figures = settle.measure(write_all(tmp_path, gain={"full": GAIN / ratio}))
    assert figures["step_v_full"] == pytest.approx(-2.0, abs=1e-9)


@pytest.mark.parametrize("ratio", [1.21, 0.79])
def test_step_just_outside_20_percent_fails(tmp_path, ratio):
    with pytest.raises(MeasureError, match="case full: the output steps by -2 V .* not within 20%"):
        settle.measure(write_all(tmp_path, gain={"full": GAIN / ratio}))


def test_step_of_the_wrong_sign_fails(tmp_path):
    with pytest.raises(MeasureError, match="case small_bottom: the output steps by -0.05 V .* 0.05 V expected"):
        settle.measure(write_all(tmp_path, gain={"small_bottom": -GAIN}))


def test_stuck_output_fails(tmp_path):
    write_all(tmp_path, levels={"small_top": (2.0, 2.0)}, steps={"small_top": (1e-3, 1.05e-3)})
    with pytest.raises(MeasureError, match="case small_top: rows A and B give the same output at 63.1200 us"):
        settle.measure(tmp_path)


def test_no_expected_step_fails(tmp_path):
    write_all(tmp_path, steps={"full": (1e-3, 1e-3)})
    with pytest.raises(MeasureError, match="case full: the expected step is 0 V"):
        settle.measure(tmp_path)


# hand-overs that are not in the timeline

def test_skew_of_7_ns_fails(tmp_path):
    skews = list(SHORT_SKEWS)
    skews[3] = 7e-9
    hand_overs, end = timeline(skews)
    write_all(tmp_path, hand_overs={"small_top": hand_overs}, end={"small_top": end})
    with pytest.raises(MeasureError, match=r"settle_small_top.txt: .* row A to row B at 69.3750 us .* 7 ns after"):
        settle.measure(tmp_path)


@pytest.mark.parametrize("skew", [2.55e-9, -19.45e-9, 0.55e-9])
def test_skew_just_past_half_a_nanosecond_fails(tmp_path, skew):
    skews = list(SHORT_SKEWS)
    skews[5] = skew
    hand_overs, end = timeline(skews)
    with pytest.raises(MeasureError, match="none of 0, 2 and 20 ns"):
        settle.measure(write_all(tmp_path, hand_overs={"full": hand_overs}, end={"full": end}))


def test_missing_skew_case_fails(tmp_path):
    skews = list(SHORT_SKEWS)
    skews[9] = 0.0
    hand_overs, end = timeline(skews)
    write_all(tmp_path, hand_overs={"full": hand_overs}, end={"full": end})
    with pytest.raises(MeasureError, match="no short slot handed over from row A to row B with the new row's edge 20 ns early"):
        settle.measure(tmp_path)


def test_run_without_stress_slots_prints_no_stress_figure(tmp_path, capsys):
    hand_overs, end = timeline(SHORT_SKEWS[:6])
    every = {case: hand_overs for case in settle.CASES}
    figures = settle.measure(write_all(tmp_path, hand_overs=every, end={case: end for case in settle.CASES}))
    assert "stress_error_pct" not in figures
    assert figures["error_pct"] == pytest.approx(error(4), rel=1e-4)
    assert "worst stress" not in capsys.readouterr().out


def test_stress_slots_in_one_case_alone_fail(tmp_path):
    hand_overs, end = timeline(SHORT_SKEWS[:6])
    write_all(tmp_path, hand_overs={"small_top": hand_overs, "small_bottom": hand_overs},
              end={"small_top": end, "small_bottom": end})
    with pytest.raises(MeasureError, match="only full of the cases .* have the 20 ns slots"):
        settle.measure(tmp_path)


def test_row_deselected_and_selected_again_fails(tmp_path):
    write_all(tmp_path)

    def glitch(lines):
        for index in range(line_at(lines, 5e-6), line_at(lines, 5.05e-6)):
            words = lines[index].split()
            words[2] = "0"
            lines[index] = " ".join(words)

    edit_lines(tmp_path, "full", glitch)
    with pytest.raises(MeasureError, match=r"row A deselects at 4\.9\d+ us and turns back at 5\.0\d+ us, while row B stays as it was"):
        settle.measure(tmp_path)


def test_idle_row_selected_and_deselected_fails(tmp_path):
    write_all(tmp_path)

    def glitch(lines):
        for index in range(line_at(lines, 70e-6), line_at(lines, 70.05e-6)):
            words = lines[index].split()
            words[2] = "1"
            lines[index] = " ".join(words)

    edit_lines(tmp_path, "full", glitch)
    with pytest.raises(MeasureError, match=r"row A selects at 69\.9\d+ us and turns back at 70\.0\d+ us, while row B stays"):
        settle.measure(tmp_path)


def test_row_b_selected_at_the_start_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "small_bottom", lambda lines: lines.__setitem__(0, HEADER.replace("select_a select_b", "select_b select_a").rstrip()))
    with pytest.raises(MeasureError, match="row B is selected at the start"):
        settle.measure(tmp_path)


def lead_in(lines, row_column, until):
    """A third row holds the column before until: the given select reads 0 there."""
    for index in range(1, len(lines)):
        words = lines[index].split()
        if float(words[0]) < until:
            words[row_column] = f"{0.0:.12e}"
            lines[index] = " " + " ".join(words)


def test_third_row_before_row_a(tmp_path):
    # the testbench's order: the channel's own row holds the column for 0.5 us, then row A takes it
    hand_overs, end = timeline(first=10.5e-6, frame=60.5e-6)
    write_all(tmp_path, hand_overs={case: hand_overs for case in settle.CASES}, end={case: end for case in settle.CASES})
    for case in settle.CASES:
        edit_lines(tmp_path, case, lambda lines: lead_in(lines, 2, 0.5e-6))
    figures = settle.measure(tmp_path)
    assert figures["error_pct"] == pytest.approx(error(4), rel=1e-4)
    assert figures["idle_frame_error_pct"] == pytest.approx(error(1), rel=1e-4)


def test_row_b_first_after_a_third_row_fails(tmp_path):
    hand_overs, end = timeline(first=10.5e-6, frame=60.5e-6)
    write_all(tmp_path, hand_overs={case: hand_overs for case in settle.CASES}, end={case: end for case in settle.CASES})

    def swap(lines):
        lead_in(lines, 2, 0.5e-6)
        lines[0] = HEADER.replace("select_a select_b", "select_b select_a").rstrip()
    edit_lines(tmp_path, "full", swap)
    with pytest.raises(MeasureError, match="row A is not the first to be selected"):
        settle.measure(tmp_path)


def test_hand_over_left_open_at_the_end_fails(tmp_path):
    # the last hand-over is 20 ns early: row B rises at 88.105 us, row A falls at 88.125 us
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: lines.__delitem__(slice(line_at(lines, 88.115e-6), None)))
    with pytest.raises(MeasureError, match="hand-over that starts at 88.1050 us is not finished"):
        settle.measure(tmp_path)


def test_last_slot_too_short_to_judge_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: lines.__delitem__(slice(line_at(lines, 88.129e-6), None)))
    with pytest.raises(MeasureError, match="slot of row B from 88.1250 us is too short to judge"):
        settle.measure(tmp_path)


# row B is idle at 5 us and selected at 30 us
@pytest.mark.parametrize("time, value", [(30e-6, "1.09"), (5e-6, "-0.09")])
def test_select_just_inside_its_range(tmp_path, time, value):
    write_all(tmp_path)

    def overshoot(lines):
        index = line_at(lines, time)
        words = lines[index].split()
        words[3] = value
        lines[index] = " ".join(words)

    edit_lines(tmp_path, "full", overshoot)
    assert settle.measure(tmp_path)["error_pct_full"] == pytest.approx(error(4), rel=1e-4)


@pytest.mark.parametrize("time, value", [(30e-6, "1.11"), (5e-6, "-0.11"), (30e-6, "3.3")])
def test_select_outside_its_range_fails(tmp_path, time, value):
    write_all(tmp_path)

    def overshoot(lines):
        index = line_at(lines, time)
        words = lines[index].split()
        words[3] = value
        lines[index] = " ".join(words)

    edit_lines(tmp_path, "full", overshoot)
    with pytest.raises(MeasureError, match=f"select_b is {float(value):g}, outside 0 to 1"):
        settle.measure(tmp_path)


# the frame

@pytest.mark.parametrize("frame, fails", [(FIRST_EDGE + 50e-6 - 0.4e-9, False), (FIRST_EDGE + 50e-6 - 0.6e-9, True)])
def test_frame_of_row_b(tmp_path, frame, fails):
    hand_overs, end = timeline(frame=frame)
    write_all(tmp_path, hand_overs={"full": hand_overs}, end={"full": end})
    if fails:
        with pytest.raises(MeasureError, match="the longest slot, row B's, is 50 us, shorter than a frame of 50 us"):
            settle.measure(tmp_path)
    else:
        assert settle.measure(tmp_path)["idle_frame_error_pct"] == pytest.approx(error(1), rel=1e-4)


def test_frame_of_row_a(tmp_path):
    # the testbench's order: row A hands over early, row B keeps the column for 10 us, row A for a
    # frame, and the short slots follow; the first of them is row B's, after a frame idle
    hand_overs = [(1e-6, 0.0), (11e-6, 0.0)] + [(61e-6 + index * SLOT, skew) for index, skew in enumerate(SHORT_SKEWS)]
    end = 61e-6 + len(SHORT_SKEWS) * SLOT
    write_all(tmp_path, hand_overs={case: hand_overs for case in settle.CASES},
              end={case: end for case in settle.CASES})
    figures = settle.measure(tmp_path)
    assert figures["idle_frame_error_pct"] == pytest.approx(error(1), rel=1e-4)
    assert figures["error_pct"] == pytest.approx(error(4), rel=1e-4)


def test_row_b_never_selected_fails(tmp_path):
    write_all(tmp_path, hand_overs={"full": []}, end={"full": 20e-6})
    with pytest.raises(MeasureError, match="settle_full.txt: row B is never selected"):
        settle.measure(tmp_path)


def test_frame_at_the_end_of_the_run_fails(tmp_path):
    # the short slots come first, then row B keeps the column for a frame until the end
    skews = (*SHORT_SKEWS, 0.0)
    hand_overs = [(FIRST_EDGE + index * SLOT, skew) for index, skew in enumerate(skews)]
    end = hand_overs[-1][0] + 50e-6
    write_all(tmp_path, hand_overs={"small_bottom": hand_overs}, end={"small_bottom": end})
    with pytest.raises(MeasureError, match="no short slot follows row B's frame-long slot"):
        settle.measure(tmp_path)


# missing or garbled input fails

def test_missing_case_file_fails(tmp_path):
    write_case(tmp_path, "full")
    write_case(tmp_path, "small_top")
    with pytest.raises(MeasureError, match="settle_small_bottom.txt"):
        settle.measure(tmp_path)


@pytest.mark.parametrize("name", ["out_v", "select_b", "mx_ua", "gain", "step_b"])
def test_missing_column_fails(tmp_path, name):
    write_all(tmp_path)
    position = HEADER.split().index(name)

    def drop(lines):
        for index, line in enumerate(lines):
            words = line.split()
            del words[position]
            lines[index] = " ".join(words)

    edit_lines(tmp_path, "small_top", drop)
    with pytest.raises(MeasureError, match=f"no column {name}"):
        settle.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write_all(tmp_path)
    def garble(lines):
        words = lines[40].split()
        words[1] += "x"
        lines[40] = " ".join(words)

    edit_lines(tmp_path, "full", garble)
    with pytest.raises(MeasureError, match="settle_full.txt:41:"):
        settle.measure(tmp_path)


def test_short_line_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: lines.__setitem__(40, lines[40].rsplit(" ", 1)[0]))
    with pytest.raises(MeasureError, match="settle_full.txt:41: 7 values under 8 columns"):
        settle.measure(tmp_path)


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_non_finite_value_fails(tmp_path, word):
    write_all(tmp_path)

    def spoil(lines):
        words = lines[300].split()
        words[1] = word
        lines[300] = " ".join(words)

    edit_lines(tmp_path, "small_bottom", spoil)
    with pytest.raises(MeasureError, match="settle_small_bottom.txt:301: a value is not finite"):
        settle.measure(tmp_path)


def test_header_alone_fails(tmp_path):
    write_all(tmp_path)
    (tmp_path / settle.file_name("full")).write_text(HEADER)
    with pytest.raises(MeasureError, match="no data"):
        settle.measure(tmp_path)


def test_complex_column_fails(tmp_path):
    write_all(tmp_path)
    edit_lines(tmp_path, "full", lambda lines: lines.__setitem__(0, HEADER.replace("select_b", "select_a").rstrip()))
    with pytest.raises(MeasureError, match="select_a is complex"):
        settle.measure(tmp_path)


def test_time_running_back_fails(tmp_path):
    write_all(tmp_path)

    def swap(lines):
        lines[100], lines[101] = lines[101], lines[100]

    edit_lines(tmp_path, "full", swap)
    with pytest.raises(MeasureError, match="settle_full.txt:102: time runs back"):
        settle.measure(tmp_path)


@pytest.mark.parametrize("name", ["gain", "step_a", "step_b"])
def test_constant_that_changes_fails(tmp_path, name):
    write_all(tmp_path)
    position = HEADER.split().index(name)

    def change(lines):
        words = lines[500].split()
        words[position] = repr(float(words[position]) * 1.001)
        lines[500] = " ".join(words)

    edit_lines(tmp_path, "small_top", change)
    with pytest.raises(MeasureError, match=f"{name} changes from line to line"):
        settle.measure(tmp_path)


# the script

def run_script(*arguments):
    return subprocess.run([sys.executable, "-m", "verlay.measure.settle", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def printed(text):
    found = (re.fullmatch(r"(\w+)\s+=\s+(\S+)", line.strip()) for line in text.splitlines())
    return {match[1]: float(match[2]) for match in found if match}


def test_script_prints_figures_and_the_worst_slot(tmp_path):
    write_all(tmp_path, taus={"small_top": {3: 0.8e-6}})
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert len(figures) == 5 + 2 * len(settle.CASES)
    # 100 exp(-3.118 / 0.8) = 2.029 %
    assert figures["error_pct"] == pytest.approx(error(3, 0.8), rel=1e-4)
    worst = [line for line in result.stdout.splitlines() if line.startswith(("worst", "steepest"))]
    assert worst[0] == "worst: small_top, B to A, 2 ns late, slot from 66.2500 us"
    assert re.fullmatch(r"worst stress: \w+, A to B, 20 ns late, slot from 81.8750 us", worst[1])
    assert re.fullmatch(r"steepest drift: \w+, row [AB]", worst[2])
    assert len(worst) == 3
    assert all(" = " not in line for line in worst)


def test_script_runs_named_cases(tmp_path):
    write_case(tmp_path, "small_top")
    result = run_script(tmp_path, "small_top")
    assert result.returncode == 0, result.stderr
    assert set(printed(result.stdout)) == {"error_pct", "stress_error_pct", "idle_frame_error_pct", "drift_uv_per_us",
                                          "mx_min_ua", "error_pct_small_top", "step_v_small_top"}


def test_script_exits_1_naming_the_case_of_a_stuck_output(tmp_path):
    write_all(tmp_path, levels={"small_bottom": (1.0, 1.0)}, steps={"small_bottom": (-0.95e-3, -1e-3)})
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "case small_bottom: rows A and B give the same output" in result.stderr


def test_script_exits_1_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "settle_full.txt" in result.stderr


# the check deck on ngspice

def test_check_deck_against_hand_figures(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    subprocess.run(["ngspice", "-b", str(DECK)], cwd=tmp_path, capture_output=True, text=True, check=True)

    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["error_pct"] == pytest.approx(0.5523, abs=2e-4)
    assert figures["stress_error_pct"] == pytest.approx(0.5865, abs=2e-4)
    assert figures["idle_frame_error_pct"] == pytest.approx(0.5517, abs=2e-4)
    assert figures["drift_uv_per_us"] == pytest.approx(10.0, rel=1e-4)
    assert figures["mx_min_ua"] == pytest.approx(0.3, abs=1e-9)
    assert figures["step_v_full"] == pytest.approx(-2.0, abs=1e-5)
    assert figures["step_v_small_top"] == pytest.approx(0.05, abs=1e-5)
    assert figures["step_v_small_bottom"] == pytest.approx(-0.05, abs=1e-5)
    assert "steepest drift: full, row A" in result.stdout

    result = run_script(tmp_path, "slow")
    assert result.returncode == 0, result.stderr
    figures = printed(result.stdout)
    assert figures["error_pct"] == pytest.approx(7.4274, abs=1e-3)
    assert figures["stress_error_pct"] == pytest.approx(7.1495, abs=1e-3)
    assert figures["step_v_slow"] == pytest.approx(-2.0, abs=1e-5)
