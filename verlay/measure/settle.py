"""Settling error at the end of each slot after a hand-over between two rows: python3 -m verlay.measure.settle [FOLDER [CASE ...]]

For each case (full, small_top and small_bottom unless named) the deck writes three files with wrdata,
wr_singlescale and wr_vecnames. settle_CASE.txt is the scan: time, out_v, select_a and select_b (0 idle to 1
selected), mx_ua (Mx's current), then gain, step_a and step_b, each the same on every line. settle_CASE_a.txt
and settle_CASE_b.txt are the references, time, out_v, select_a and select_b of a run in which row A or row B
holds the column throughout with the same input steps. Row A holds the column at the start of the scan, or
takes it from a third row first; what comes before is not judged. The 20 ns stress slots are judged when every
case has them.
"""

import bisect
import math
import sys
from dataclasses import dataclass
from pathlib import Path

from . import table
from .reset import line
from .table import MeasureError

CASES = ("full", "small_top", "small_bottom")
ROWS = ("A", "B")
SELECTS = {"A": "select_a", "B": "select_b"}
CONSTANTS = ("gain", "step_a", "step_b")
REFERENCE_COLUMNS = ("time", "out_v", *SELECTS.values())

# skew of a hand-over, the new row's edge less the old row's
SKEWS = {0.0: "nominal", 2e-9: "2 ns late", -2e-9: "2 ns early", 20e-9: "20 ns late", -20e-9: "20 ns early"}
JUDGED = (0.0, 2e-9, -2e-9)
STRESS = (20e-9, -20e-9)

# edges and slot lengths are read to half of the 1 ns select edge
TIMING_TOLERANCE = 0.5e-9

# a select further outside 0 to 1 than this is not a select scaled to 0 to 1
SELECT_MARGIN = 0.1

# The slot after the run's longest slot, which must last a frame (16 slots of 3.125 us), is the
# review's case of a row that was idle for a frame.
FRAME = 50e-6

# points over which a reference's drift is fitted
DRIFT_POINTS = 2000

# Judge 5 ns before the next hand-over's first edge, which is the new row's edge when it is
# early, so that neither the next gap nor the next overlap reaches the judged value.
JUDGE_LEAD = 5e-9

# The deck puts a breakpoint at every judged instant, so that the time step never moves the
# instant read; a judged instant further than this from a time point of the run fails.
POINT_TOLERANCE = 1e-12

# R6: a stuck output, or inputs that never reach the gate, gives a step far from gain x input step
STEP_TOLERANCE = 0.2


def file_name(case, reference=None):
    return f"settle_{case}.txt" if reference is None else f"settle_{case}_{reference.lower()}.txt"


@dataclass
class HandOver:
    new_row: str
    edge: float
    skew: float

    @property
    def old_row(self):
        return "B" if self.new_row == "A" else "A"

    @property
    def first_edge(self):
        return self.edge + min(self.skew, 0.0)

    @property
    def last_edge(self):
        return self.edge + max(self.skew, 0.0)


@dataclass
class Slot:
    row: str
    start: float
    end: float
    judged_at: float
    opened_by: HandOver | None
    value: float = math.nan
    reference: float = math.nan
    step: float = math.nan

    @property
    def length(self):
        return self.end - self.start


@dataclass
class Judged:
    case: str
    slot: Slot
    error_pct: float

    def describe(self):
        hand_over = self.slot.opened_by
        return (f"{self.case}, {hand_over.old_row} to {hand_over.new_row}, {SKEWS[hand_over.skew]}, "
                f"slot from {hand_over.edge * 1e6:.4f} us")


def at(times, values, time):
    """values at time, interpolated linearly."""
    index = bisect.bisect_right(times, time) - 1
    if index < 0 or time > times[-1]:
        raise MeasureError(f"{time * 1e6:.4f} us is outside the run")
    if index == len(times) - 1:
        return values[-1]
    fraction = (time - times[index]) / (times[index + 1] - times[index])
    return values[index] + fraction * (values[index + 1] - values[index])


def read_run(path, names, constants=()):
    data = table.read(path)
    for name, values in data.items():
        if any(isinstance(value, complex) for value in values):
            raise MeasureError(f"{path}: {name} is complex, so it is not from a transient")
    columns = {name: table.column(data, name, path) for name in names}

    times = columns["time"]
    for number, (before, after) in enumerate(zip(times, times[1:]), start=3):
        if after < before:
            raise MeasureError(f"{path}:{number}: time runs back from {before:g} to {after:g} s")
    for name in constants:
        if any(value != columns[name][0] for value in columns[name]):
            raise MeasureError(f"{path}: {name} changes from line to line")
    for row, name in SELECTS.items():
        for number, value in enumerate(columns[name], start=2):
            if not -SELECT_MARGIN <= value <= 1 + SELECT_MARGIN:
                raise MeasureError(f"{path}:{number}: {name} is {value:g}, outside 0 to 1")
    return columns


def read_case(folder, case):
    path = Path(folder) / file_name(case)
    columns = read_run(path, ("time", "out_v", *SELECTS.values(), "mx_ua", *CONSTANTS), CONSTANTS)
    references = {row: read_run(Path(folder) / file_name(case, row), REFERENCE_COLUMNS) for row in ROWS}
    return path, columns, references


def crossings(times, values, level=0.5):
    """(time, rising) wherever values pass level, interpolated. A point exactly at level counts as below it."""
    found = []
    for index in range(len(values) - 1):
        before, after = values[index] - level, values[index + 1] - level
        if (before > 0) == (after > 0):
            continue
        fraction = before / (before - after)
        time = times[index] + fraction * (times[index + 1] - times[index])
        found.append((time, after > 0))
    return found


def skew_of(seconds):
    for skew in SKEWS:
        if abs(seconds - skew) <= TIMING_TOLERANCE:
            return skew
    return None


def first_selection(path, times, selects):
    """When row A takes the column: at the start, or at its first rising edge when another row held it before."""
    if selects["B"][0] > 0.5:
        raise MeasureError(f"{path}: row B is selected at the start")
    if selects["A"][0] > 0.5:
        return times[0]
    edges = sorted((time, row, rising) for row in ROWS for time, rising in crossings(times, selects[row]))
    if not edges or edges[0][1:] != ("A", True):
        raise MeasureError(f"{path}: neither row is selected at the start, and row A is not the first to be selected")
    return edges[0][0]


def hand_overs(path, times, selects, start):
    """Every hand-over after row A takes the column at start, from the crossings of 0.5 of both selects."""
    edges = sorted((time, row, rising) for row in ROWS for time, rising in crossings(times, selects[row])
                   if time > start)

    found = []
    owner = "A"
    pending = None
    for time, row, rising in edges:
        if pending is None:
            pending = (time, row, rising)
            continue
        first_time, first_row, first_rising = pending
        pending = None
        if row == first_row:
            raise MeasureError(f"{path}: row {row} {'selects' if first_rising else 'deselects'} at "
                               f"{first_time * 1e6:.4f} us and turns back at {time * 1e6:.4f} us, "
                               f"while row {'B' if row == 'A' else 'A'} stays as it was")
        fall, rise = (time, first_time) if first_rising else (first_time, time)
        new_row = "B" if owner == "A" else "A"
        skew = skew_of(rise - fall)
        if skew is None:
            raise MeasureError(f"{path}: at the hand-over from row {owner} to row {new_row} at {fall * 1e6:.4f} us "
                               f"the new row's edge comes {(rise - fall) * 1e9:.3g} ns after the old row's, "
                               f"which is none of 0, 2 and 20 ns either way")
        found.append(HandOver(new_row, fall, skew))
        owner = new_row
    if pending is not None:
        raise MeasureError(f"{path}: the hand-over that starts at {pending[0] * 1e6:.4f} us is not finished "
                           f"by the end of the run")
    return found


def slots(path, times, changes, first):
    """The slots between hand-overs from row A's first selection at first, each with the time at which it is judged."""
    found = []
    openers = [None, *changes]
    for index, opened_by in enumerate(openers):
        row = opened_by.new_row if opened_by else "A"
        start = opened_by.edge if opened_by else first
        following = changes[index] if index < len(changes) else None
        end = following.edge if following else times[-1]
        judged_at = (following.first_edge if following else end) - JUDGE_LEAD
        if judged_at <= (opened_by.last_edge if opened_by else start):
            raise MeasureError(f"{path}: the slot of row {row} from {start * 1e6:.4f} us is too short to judge")
        found.append(Slot(row, start, end, judged_at, opened_by))
    return found


def check_reference(path, row, columns, first):
    """A reference must have the row selected from no later than the scan's first selection to its end, and the other row never."""
    other = "B" if row == "A" else "A"
    times = columns["time"]
    if any(value >= 0.5 for value in columns[SELECTS[other]]):
        raise MeasureError(f"{path}: row {other} is selected in the reference of row {row}")
    edges = crossings(times, columns[SELECTS[row]])
    if columns[SELECTS[row]][0] > 0.5:
        edges = [(times[0], True), *edges]
    if len(edges) != 1 or not edges[0][1]:
        raise MeasureError(f"{path}: row {row} does not hold the column throughout its reference "
                           f"({len(edges)} edges of its select)")
    if edges[0][0] > first + TIMING_TOLERANCE:
        raise MeasureError(f"{path}: row {row} takes the column at {edges[0][0] * 1e6:.4f} us in its reference, "
                           f"after the scan's first row at {first * 1e6:.4f} us")


def drift(columns, start, stop):
    """Least-squares slope of out_v from start to stop, in V/s, over evenly spaced points."""
    times = columns["time"]
    points = [start + (stop - start) * index / (DRIFT_POINTS - 1) for index in range(DRIFT_POINTS)]
    values = [at(times, columns["out_v"], time) for time in points]
    return line(points, values)[0]


def check_point(path, times, time):
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{path}: the slot judged at {time * 1e6:.4f} us is outside the run")
    index = bisect.bisect_left(times, time)
    nearest = min(abs(times[position] - time) for position in (index - 1, index) if 0 <= position < len(times))
    if nearest > POINT_TOLERANCE:
        raise MeasureError(f"{path}: the slot judged at {time * 1e6:.4f} us has no time point there "
                           f"(the nearest is {nearest * 1e9:.3g} ns away), so the deck has no breakpoint at it")


def least_between(times, values, start, stop):
    inside = [value for time, value in zip(times, values) if start < time < stop]
    return min([at(times, values, start), at(times, values, stop), *inside])


def judge_case(case, path, columns, references):
    times = columns["time"]
    outputs = columns["out_v"]
    selects = {row: columns[name] for row, name in SELECTS.items()}
    first = first_selection(path, times, selects)
    changes = hand_overs(path, times, selects, first)
    every_slot = slots(path, times, changes, first)
    for row, reference in references.items():
        check_reference(Path(path).with_name(file_name(case, row)), row, reference, first)
    for row in ROWS:
        if not any(slot.row == row for slot in every_slot):
            raise MeasureError(f"{path}: row {row} is never selected")

    frame = max(every_slot, key=lambda slot: slot.length)
    position = every_slot.index(frame)
    if frame.length < FRAME - TIMING_TOLERANCE:
        raise MeasureError(f"{path}: the longest slot, row {frame.row}'s, is {frame.length * 1e6:.4g} us, "
                           f"shorter than a frame of {FRAME * 1e6:g} us")
    following = every_slot[position + 1:position + 2]
    if not following:
        raise MeasureError(f"{path}: no short slot follows row {frame.row}'s frame-long slot")

    # every short slot after a hand-over, against the new row's reference at the same instant
    judged = []
    for slot in every_slot:
        if slot.opened_by is None or slot is frame:
            continue
        check_point(path, times, slot.judged_at)
        for row, reference in references.items():
            check_point(Path(path).with_name(file_name(case, row)), reference["time"], slot.judged_at)
        slot.value = at(times, outputs, slot.judged_at)
        levels = {row: at(reference["time"], reference["out_v"], slot.judged_at)
                  for row, reference in references.items()}
        slot.reference = levels[slot.row]
        slot.step = levels["B"] - levels["A"]
        if slot.step == 0:
            raise MeasureError(f"case {case}: rows A and B give the same output at {slot.judged_at * 1e6:.4f} us")
        judged.append(Judged(case, slot, 100 * abs(slot.value - slot.reference) / abs(slot.step)))

    # measured step against the expected one
    gain, step_a, step_b = (columns[name][0] for name in CONSTANTS)
    expected = gain * (step_b - step_a)
    measured = following[0].step
    if expected == 0:
        raise MeasureError(f"case {case}: the expected step is 0 V (gain {gain:g} V/V, "
                           f"input steps {step_a:g} and {step_b:g} V)")
    if abs(measured - expected) > STEP_TOLERANCE * abs(expected):
        raise MeasureError(f"case {case}: the output steps by {measured:.4g} V from row A to row B, against "
                           f"{expected:.4g} V expected ({gain:.4g} V/V times {step_b - step_a:.4g} V), "
                           f"which is not within {STEP_TOLERANCE:.0%}")

    # the 20 ns stress slots come all together or not at all
    with_stress = any(item.slot.opened_by.skew in STRESS for item in judged)
    for new_row in ROWS:
        for skew, name in SKEWS.items():
            if skew in STRESS and not with_stress:
                continue
            if not any(item.slot.opened_by.new_row == new_row and item.slot.opened_by.skew == skew
                       for item in judged):
                old_row = "B" if new_row == "A" else "A"
                raise MeasureError(f"{path}: no short slot handed over from row {old_row} to row {new_row} "
                                   f"with the new row's edge {name}")

    # each row's own drift over the judged slots, and Mx's least current in them
    window = (following[0].start, max(item.slot.judged_at for item in judged))
    drifts = {row: drift(reference, *window) for row, reference in references.items()}
    least = min(least_between(times, columns["mx_ua"], item.slot.opened_by.first_edge, item.slot.judged_at)
                for item in judged if item.slot.opened_by.skew in JUDGED)
    after_frame = next(item for item in judged if item.slot is following[0])
    return Case(measured, judged, after_frame, drifts, least)


@dataclass
class Case:
    step: float
    judged: list
    after_frame: Judged
    drifts: dict
    mx_min_ua: float


def worst(items):
    return max(items, key=lambda item: item.error_pct)


def measure(folder, cases=CASES):
    per_case = {}
    for case in cases:
        path, columns, references = read_case(folder, case)
        per_case[case] = judge_case(case, path, columns, references)

    judged = [item for result in per_case.values() for item in result.judged if item.slot.opened_by.skew in JUDGED]
    stress = [item for result in per_case.values() for item in result.judged if item.slot.opened_by.skew in STRESS]
    stressed = {item.case for item in stress}
    if stressed and stressed != set(per_case):
        raise MeasureError(f"only {', '.join(sorted(stressed))} of the cases {', '.join(per_case)} have the 20 ns slots")
    worst_judged = worst(judged)
    figures = {"error_pct": worst_judged.error_pct}
    if stress:
        worst_stress = worst(stress)
        figures["stress_error_pct"] = worst_stress.error_pct
    figures["idle_frame_error_pct"] = worst(result.after_frame for result in per_case.values()).error_pct
    drifts = [(abs(value), value, case, row) for case, result in per_case.items() for row, value in result.drifts.items()]
    _, steepest, drift_case, drift_row = max(drifts, key=lambda item: item[0])
    figures["drift_uv_per_us"] = steepest  # 1 V/s is 1 uV/us
    figures["mx_min_ua"] = min(result.mx_min_ua for result in per_case.values())
    for case, result in per_case.items():
        figures[f"error_pct_{case}"] = worst(item for item in result.judged if item.slot.opened_by.skew in JUDGED).error_pct
        figures[f"step_v_{case}"] = result.step

    print(f"worst: {worst_judged.describe()}")
    if stress:
        print(f"worst stress: {worst_stress.describe()}")
    print(f"steepest drift: {drift_case}, row {drift_row}")
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    cases = tuple(argv[1:]) or CASES
    return table.main(lambda folder: measure(folder, cases), argv[:1])


if __name__ == "__main__":
    sys.exit(main())
