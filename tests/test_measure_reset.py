import math
import subprocess
import sys

import pytest

from verlay.measure import reset
from verlay.measure.table import MeasureError

from conftest import ROOT

HOLD = 1e-3
RELEASE = 10e-6
END = HOLD + RELEASE
IN_RESET = 1.988
# settled trend after the release: 60 mV up, rising 3 mV/ms
PEDESTAL = 0.060
DRIFT = 3.0
GATE_STEP = 43e-6


def record(pedestal=PEDESTAL, drift=DRIFT, ring=0.0, ring_tau=2e-6, stop=1.5e-3, step=1e-6, garble=None,
           extra=None):
    """wrdata text of a reset: out_v flat in reset, a ramp over the release, then the trend plus a decaying ring."""
    lines = [" time out_v gate_v hold_s release_s"]
    count = round(stop / step)
    times = sorted({index * step for index in range(count + 1)} | {HOLD, END} | set(extra or {}))
    for time in times:
        if time <= HOLD:
            out, gate = IN_RESET, 0.0
        elif time <= END:
            fraction = (time - HOLD) / RELEASE
            out, gate = IN_RESET + fraction * pedestal, fraction * GATE_STEP
        else:
            out = IN_RESET + pedestal + drift * (time - END) + ring * math.exp(-(time - END) / ring_tau)
            gate = GATE_STEP
        out = (extra or {}).get(time, out)
        lines.append(f" {time:.9e} {out:.12e} {gate:.12e} {HOLD:.9e} {RELEASE:.9e}")
    text = "\n".join(lines) + "\n"
    if garble:
        text = text.replace(*garble, 1)
    return text


def figures(tmp_path, text):
    (tmp_path / "reset.txt").write_text(text)
    return reset.measure(tmp_path)


def test_release_by_hand(tmp_path):
    found = figures(tmp_path, record())
    assert found["out_reset_v"] == pytest.approx(IN_RESET, abs=1e-12)
    assert found["pedestal_v"] == pytest.approx(PEDESTAL, abs=1e-9)
    assert found["drift_mv_per_ms"] == pytest.approx(DRIFT, rel=1e-6)
    assert found["gate_step_uv"] == pytest.approx(43.0, rel=1e-9)


@pytest.mark.parametrize("pedestal", [0.060, -0.060])
def test_pedestal_keeps_its_sign(tmp_path, pedestal):
    assert figures(tmp_path, record(pedestal=pedestal))["pedestal_v"] == pytest.approx(pedestal, abs=1e-9)


def test_recovery_at_the_last_point_outside_the_band(tmp_path):
    # a ring of 10 mV decaying with 2 us: 10 mV exp(-t / 2 us) = 1 mV at t = 2 us ln 10 = 4.605 us,
    # so the last point of the 1 us grid outside 1 mV is 4 us after the release's end
    found = figures(tmp_path, record(ring=0.010))
    assert found["recovery_ms"] == pytest.approx(1e3 * (RELEASE + 4e-6), rel=1e-6)


@pytest.mark.parametrize("offset, leaves", [(1.01e-3, True), (0.99e-3, False)])
def test_band_just_past_and_just_inside(tmp_path, offset, leaves):
    # a point of the 1 us grid, 30 us after the release's end
    moment = 1040 * 1e-6
    trend = IN_RESET + PEDESTAL + DRIFT * (moment - END)
    found = figures(tmp_path, record(extra={moment: trend + offset}))
    # with no excursion the output leaves the band last on the release's ramp, 1 us before its end
    expected = moment - HOLD if leaves else RELEASE - 1e-6
    assert found["recovery_ms"] == pytest.approx(1e3 * expected, rel=1e-6)


@pytest.mark.parametrize("ring", [0.010, -0.010])
def test_ring_of_either_sign(tmp_path, ring):
    assert figures(tmp_path, record(ring=ring))["recovery_ms"] == pytest.approx(1e3 * (RELEASE + 4e-6), rel=1e-6)


def test_ring_into_the_fitted_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="inside the fitted record"):
        figures(tmp_path, record(ring=0.5, ring_tau=20e-6))


def test_run_too_short_fails(tmp_path):
    with pytest.raises(MeasureError, match="settled record"):
        figures(tmp_path, record(stop=END + 140e-6))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(MeasureError):
        figures(tmp_path, record(garble=("1.000000000e-06", "1.0000x0000e-06")))


def test_missing_column_fails(tmp_path):
    text = record().replace(" release_s", "", 1)
    with pytest.raises(MeasureError):
        figures(tmp_path, text)


def test_changing_hold_column_fails(tmp_path):
    lines = record().splitlines()
    lines[5] = lines[5].replace(f"{HOLD:.9e}", f"{2 * HOLD:.9e}")
    with pytest.raises(MeasureError, match="not constant"):
        figures(tmp_path, "\n".join(lines) + "\n")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        reset.measure(tmp_path)


def run_script(folder):
    return subprocess.run([sys.executable, "-m", "verlay.measure.reset", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_script_prints_figures(tmp_path):
    (tmp_path / "reset.txt").write_text(record())
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "pedestal_v = 0.06" in result.stdout


def test_script_exits_1_on_missing_file(tmp_path):
    result = run_script(tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "reset.txt" in result.stderr
