import math
import random
import subprocess
import sys

import pytest

from verlay.measure import recon, recon_noise
from verlay.measure.table import MeasureError

from conftest import ROOT

SLOT = 3.125e-6
ROWS = 16
FRAMES = 40
FREQUENCY = 1e3
DRIVE = 10e-6
OFFSET = 1.5
SLOPE = 2.0
GAINS = {0: -45.0, 1: -55.0, 2: -50.0, 3: 0.5}

# A 3 kHz term at out, even about the middle of row 2's 40 samples, falls on
# whole periods of 3, 2, 4 and 6 kHz at the 20 kHz frame rate, so it is
# orthogonal to the offset, the slope and both 1 kHz terms and the fit leaves
# all of it. Its squares add to 40 x a^2 / 2, so the residual rms is
# a x sqrt(40 / 2 / 36) = 0.745356 a, 14.907 uV for a = 20 uV, and 2.98142 %
# of the 500 uV at out.
RESIDUE = 20e-6
RESIDUAL_RMS = RESIDUE * math.sqrt(FRAMES / 2 / (FRAMES - 4))


def instant(frame, row, rows=ROWS):
    return frame * rows * SLOT + (row + 1) * SLOT - 5e-9


def recon_text(frames=FRAMES, rows=ROWS, gains=GAINS, delay=0.0, residue=RESIDUE, noise=None,
               constants=None, end=None, header=None):
    """wrdata text of a run whose output settles within each slot to the row's sample.

    Row r's sample is OFFSET + SLOPE t + gain x the drive at t - delay; row 2
    also carries the 3 kHz residue and gain x noise[frame]. Rows without a gain
    sit at OFFSET.
    """
    columns = {"slot_s": SLOT, "rows": rows, "frames": frames, "row": 2, "frequency_hz": FREQUENCY}
    columns.update(constants or {})
    tail = " ".join(f"{value:.9e}" for value in columns.values())
    middle = instant((frames - 1) / 2, 2, rows)

    def drive(moment):
        return DRIVE * math.sin(2 * math.pi * FREQUENCY * moment)

    def sample(frame, row):
        moment = instant(frame, row, rows)
        if row not in gains:
            return OFFSET
        value = OFFSET + SLOPE * moment + gains[row] * drive(moment - delay)
        if row == 2:
            value += residue * math.cos(2 * math.pi * 3e3 * (moment - middle))
            if noise:
                value += gains[row] * noise[frame]
        return value

    lines = [header or " time out_v in_v " + " ".join(columns)]

    def point(moment, value):
        if end is None or moment <= end:
            lines.append(f" {moment:.15e} {value:.15e} {drive(moment):.15e} {tail}")

    previous = OFFSET
    point(0.0, previous)
    for frame in range(frames):
        for row in range(rows):
            start = (frame * rows + row) * SLOT
            level = sample(frame, row)
            point(start + 0.2 * SLOT, (previous + level) / 2)
            point(start + 0.45 * SLOT, level)
            point(instant(frame, row, rows), level)
            point(start + SLOT, level)
            previous = level
    return "\n".join(lines) + "\n"


def figures(tmp_path, text):
    (tmp_path / recon.FILE).write_text(text)
    return recon.measure(tmp_path)


# figures

def test_inverting_row_by_hand(tmp_path):
    found = figures(tmp_path, recon_text())
    assert found["gain_db"] == pytest.approx(20 * math.log10(50), abs=1e-9)
    assert found["gain_vv"] == pytest.approx(50, rel=1e-9)
    assert found["phase_deg"] % 360 == pytest.approx(180, abs=1e-6)
    assert found["residual_rms_v"] == pytest.approx(RESIDUAL_RMS, rel=1e-6)
    assert found["residual_pct"] == pytest.approx(2.98142, rel=1e-5)
    assert found["drift_v_per_ms"] == pytest.approx(2e-3, rel=1e-6)
    assert found["crosstalk_pct"] == pytest.approx(1.0, rel=1e-6)
    assert found["samples"] == FRAMES


def test_lag_gives_a_negative_phase(tmp_path):
    # 10 us at 1 kHz is 3.6 degrees
    found = figures(tmp_path, recon_text(gains={2: 50.0, 3: 0.5}, delay=10e-6))
    assert found["phase_deg"] == pytest.approx(-3.6, abs=1e-6)
    assert found["gain_vv"] == pytest.approx(50, rel=1e-9)


def test_samples_written(tmp_path):
    figures(tmp_path, recon_text())
    lines = (tmp_path / recon.SAMPLES).read_text().splitlines()
    assert lines[0] == "# written by python3 -m verlay.measure.recon from recon.txt"
    assert lines[1] == "frame row time_s out_v in_v"
    assert len(lines) == 2 + 4 * FRAMES
    frame, row, moment, output, drive = lines[2 + 4 * 7 + 2].split()
    assert (frame, row) == ("7", "2")
    assert float(moment) == pytest.approx(instant(7, 2), rel=1e-12)
    assert float(drive) == pytest.approx(DRIVE * math.sin(2 * math.pi * FREQUENCY * instant(7, 2)), rel=1e-9)
    rows = recon.read_samples(tmp_path / recon.SAMPLES)
    assert sorted(rows) == [0, 1, 2, 3]
    assert all(len(samples) == FRAMES for samples in rows.values())


@pytest.mark.parametrize("gains, crosstalk", [({2: -50.0, 3: 0.5}, 1.0), ({2: 0.5, 3: -50.0}, 1e4)])
def test_crosstalk_in_both_orders(tmp_path, gains, crosstalk):
    assert figures(tmp_path, recon_text(gains=gains))["crosstalk_pct"] == pytest.approx(crosstalk, rel=1e-6)


# limits

def test_eight_frames_pass(tmp_path):
    assert figures(tmp_path, recon_text(frames=8, residue=0.0))["samples"] == 8


@pytest.mark.parametrize("constants, message", [
    ({"frames": 7}, "7 frames, need at least 8"),
    ({"rows": 2}, "make no frame"),
    ({"rows": 16.5}, "rows is 16.5, not a whole number"),
    ({"row": 16}, "row 16 is not one of"),
    ({"row": 3}, "not a driven row"),
    ({"frequency_hz": 0}, "frequency_hz is 0"),
    ({"frequency_hz": 20e3}, "singular"),
])
def test_settings_that_make_no_reconstruction_fail(tmp_path, constants, message):
    frames = int(constants.get("frames", FRAMES))
    with pytest.raises(MeasureError, match=message):
        figures(tmp_path, recon_text(frames=frames, constants=constants))


def test_three_rows_leave_no_crosstalk(tmp_path):
    with pytest.raises(MeasureError, match="no row 3"):
        figures(tmp_path, recon_text(rows=3))


# a run that cannot be read fails

def test_run_short_of_the_last_sample_fails(tmp_path):
    with pytest.raises(MeasureError, match="the run covers"):
        figures(tmp_path, recon_text(end=instant(FRAMES - 1, 2) - 1e-9))
    assert not (tmp_path / recon.SAMPLES).exists()


def test_frame_cut_out_fails(tmp_path):
    lines = recon_text().splitlines()
    kept = [line for line in lines[1:] if not 5 * ROWS * SLOT < float(line.split()[0]) <= 6 * ROWS * SLOT]
    with pytest.raises(MeasureError, match="skips"):
        figures(tmp_path, "\n".join([lines[0], *kept]) + "\n")


def test_slot_without_points_before_its_sample_fails(tmp_path):
    # row 2's slot of frame 3 keeps only its last point
    lines = recon_text().splitlines()
    start = (3 * ROWS + 2) * SLOT
    kept = [line for line in lines[1:] if not start < float(line.split()[0]) < start + SLOT]
    with pytest.raises(MeasureError, match="skips"):
        figures(tmp_path, "\n".join([lines[0], *kept]) + "\n")


def test_garbled_sample_fails(tmp_path):
    lines = recon_text().splitlines()
    words = lines[200].split()
    words[1] = "1.5x"
    lines[200] = " ".join(words)
    with pytest.raises(MeasureError, match=":201:"):
        figures(tmp_path, "\n".join(lines) + "\n")


def test_missing_column_fails(tmp_path):
    with pytest.raises(MeasureError, match="no column in_v"):
        figures(tmp_path, recon_text(header=" time out_v vin slot_s rows frames row frequency_hz"))


def test_changing_frequency_fails(tmp_path):
    lines = recon_text().splitlines()
    lines[9] = lines[9].replace(f"{FREQUENCY:.9e}", f"{2 * FREQUENCY:.9e}")
    with pytest.raises(MeasureError, match="frequency_hz is not constant"):
        figures(tmp_path, "\n".join(lines) + "\n")


def test_cli(tmp_path):
    command = [sys.executable, "-m", "verlay.measure.recon", str(tmp_path)]
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert failed.returncode == 1
    assert "recon.txt" in failed.stderr
    assert failed.stdout == ""

    (tmp_path / recon.FILE).write_text(recon_text())
    passed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert passed.returncode == 0, passed.stderr
    assert "gain_db = 33.9794001" in passed.stdout


# sampled noise against its prediction

NOISE_FRAMES = 400
NOISE_RMS = 2e-6
BANDWIDTH = 10e3
DENSITY = NOISE_RMS / math.sqrt(BANDWIDTH)


def drawn():
    draw = random.Random(7)
    return [draw.gauss(0.0, NOISE_RMS) for _ in range(NOISE_FRAMES)]


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """(noise, clean) folders of 400 frames, the noise run with 2 uVrms at row 2's input."""
    folders = []
    for sequence in (drawn(), None):
        folder = tmp_path_factory.mktemp("recon")
        text = recon_text(frames=NOISE_FRAMES, residue=RESIDUE / 10, noise=sequence)
        (folder / recon.FILE).write_text(text)
        folders.append(folder)
    return folders


def noise_check(runs, capsys, density=DENSITY, bandwidth=BANDWIDTH):
    code = recon_noise.main([str(runs[0]), str(runs[1]), "--density", repr(density), "--bandwidth", repr(bandwidth)])
    printed = capsys.readouterr()
    found = dict(line.split(" = ") for line in printed.out.splitlines())
    return code, {name: float(value) for name, value in found.items()}, printed.err


def test_noise_as_predicted(runs, capsys):
    code, found, _ = noise_check(runs, capsys)
    assert code == 0
    assert found["predicted_uvrms"] == pytest.approx(2.0)

    # This draw's own rms is 2.052 uV. The fit takes 4 of the 400 samples'
    # freedom and the small residue of the clean run mixes in, which leaves
    # well under 1 %.
    noise = drawn()
    rms = 1e6 * math.sqrt(sum(value * value for value in noise) / len(noise))
    assert found["measured_uvrms"] == pytest.approx(rms, rel=0.01)
    assert found["ratio"] == pytest.approx(rms / 2.0, rel=0.01)


@pytest.mark.parametrize("bandwidth, ratio", [(BANDWIDTH / 10, math.sqrt(10)), (2 * BANDWIDTH, 1 / math.sqrt(2))])
def test_wrong_bandwidth_fails(runs, capsys, bandwidth, ratio):
    _, right, _ = noise_check(runs, capsys)
    code, found, error = noise_check(runs, capsys, bandwidth=bandwidth)
    assert code == 1
    assert found["ratio"] == pytest.approx(ratio * right["ratio"], rel=1e-7)
    assert "outside 0.85 to 1.18" in error


@pytest.mark.parametrize("ratio, code", [(0.849, 1), (0.851, 0), (1.179, 0), (1.181, 1)])
def test_ratio_limits(runs, capsys, ratio, code):
    _, right, _ = noise_check(runs, capsys)
    density = right["measured_uvrms"] * 1e-6 / ratio / math.sqrt(BANDWIDTH)
    assert noise_check(runs, capsys, density=density)[0] == code


def test_noise_below_the_clean_run_fails(runs, capsys):
    code, found, error = noise_check(runs[::-1], capsys)
    assert code == 1
    assert found == {}
    assert "is not above" in error


def test_noise_cli(runs, tmp_path):
    command = [sys.executable, "-m", "verlay.measure.recon_noise", str(runs[0]), str(runs[1]),
               "--density", repr(DENSITY), "--bandwidth", repr(BANDWIDTH)]
    passed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert passed.returncode == 0, passed.stderr
    assert "ratio = " in passed.stdout

    command[4] = str(tmp_path)
    failed = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert failed.returncode == 1
    assert "recon.txt" in failed.stderr


def test_noise_run_longer_than_the_clean_one(runs, tmp_path, capsys):
    clean = tmp_path / "clean"
    clean.mkdir()
    (clean / recon.FILE).write_text(recon_text(frames=20, residue=RESIDUE / 10))
    code, found, error = noise_check((runs[0], clean), capsys)
    assert code == 0, error
    assert found["ratio"] == pytest.approx(noise_check(runs, capsys)[1]["ratio"], rel=0.02)


def test_runs_of_other_rows_fail(runs, tmp_path, capsys):
    other = tmp_path / "other"
    other.mkdir()
    (other / recon.FILE).write_text(recon_text(frames=20, residue=RESIDUE / 10, constants={"row": 1}))
    code, _, error = noise_check((runs[0], other), capsys)
    assert code == 1
    assert "the runs differ" in error


def test_noise_runs_pooled(runs, tmp_path, capsys):
    # a second noise run of 100 frames with other draws: the pooled rms weighs
    # each run's squares by its 396 and 96 degrees of freedom
    second = [random.Random(8).gauss(0.0, NOISE_RMS) for _ in range(100)]
    folder = tmp_path / "second"
    folder.mkdir()
    (folder / recon.FILE).write_text(recon_text(frames=100, residue=RESIDUE / 10, noise=second))
    code = recon_noise.main([str(runs[0]), str(folder), str(runs[1]), "--density", repr(DENSITY),
                             "--bandwidth", repr(BANDWIDTH)])
    found = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(found["samples"]) == 500
    draws = drawn() + second
    rms = 1e6 * math.sqrt(sum(value * value for value in draws) / len(draws))
    assert float(found["measured_uvrms"]) == pytest.approx(rms, rel=0.01)


def test_one_folder_alone_fails(runs, capsys):
    with pytest.raises(SystemExit) as stopped:
        recon_noise.main([str(runs[0]), "--density", repr(DENSITY), "--bandwidth", repr(BANDWIDTH)])
    assert stopped.value.code == 1
    assert "at least one noise run and the clean run" in capsys.readouterr().err


def test_repeated_time_at_the_end_is_read(tmp_path):
    # wrdata's 11 digits can print the last steps of a long run at one time
    lines = recon_text(residue=0.0).splitlines()
    lines.insert(len(lines) - 1, lines[-1])
    found = figures(tmp_path, "\n".join(lines) + "\n")
    assert found["gain_db"] == pytest.approx(figures(tmp_path, recon_text(residue=0.0))["gain_db"], abs=1e-9)


def test_time_running_back_fails(tmp_path):
    lines = recon_text(residue=0.0).splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    with pytest.raises(MeasureError, match="time runs back"):
        figures(tmp_path, "\n".join(lines) + "\n")
