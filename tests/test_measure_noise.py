import math
import shutil
import subprocess
import sys

import pytest

from verlay.measure import noise
from verlay.measure import table
from verlay.measure.table import MeasureError

from conftest import CASES, ROOT

GOOD = CASES / "noise" / "good"
TOTAL_LINE = "inoise_total = 4.000000e-06"

# members of each share in the good case
M0 = ("inoise_total_n.xdut.xp.xm0.xm0.nsg13_hv_pmos", "inoise_total_n.xdut.xp.xm0.xm1.nsg13_hv_pmos")
M1 = tuple(f"inoise_total_n.xdut.xp.xm1_{finger}.nsg13_hv_pmos" for finger in range(4))
M3 = ("inoise_total_n.xdut.xb.xm3.xmo0.nsg13_hv_nmos", "inoise_total_n.xdut.xb.xm3.xco0.nsg13_hv_nmos",
      "inoise_total_n.xdut.xb.xref_0.nsg13_hv_nmos")


def variant(folder, replace=None, drop=(), add=()):
    """The good case with some lines replaced by name, some dropped and some added, as folder/noise_band.txt.

    The good case's noise_wide.txt is copied beside it."""
    shutil.copy(GOOD / "noise_wide.txt", folder)
    replace = replace or {}
    lines = []
    for line in (GOOD / "noise_band.txt").read_text().splitlines():
        name = line.partition(" = ")[0]
        if name in drop:
            continue
        lines.append(replace.get(name, line))
    (folder / "noise_band.txt").write_text("\n".join([*lines, *add]) + "\n")
    return folder


def with_total(folder, total):
    return variant(folder, replace={"inoise_total": f"inoise_total = {total:.9e}"})


# shares of the good case

def test_shares_by_hand():
    # m0: 1.2 and 1.6 uV, m1: four fingers of 1.5 uV, m3: 0.8, 0.4 and 0.8 uV.
    # The per-generator and onoise lines must not count, and M3's reference
    # side (xmr0) belongs to no share.
    figures = noise.measure(GOOD)
    assert list(figures) == ["m0_uvrms", "m1_uvrms", "m3_uvrms", "vin_density_nv", "noise_bw_hz"]
    assert figures["m0_uvrms"] == pytest.approx(2.0, rel=1e-9)
    assert figures["m1_uvrms"] == pytest.approx(3.0, rel=1e-9)
    assert figures["m3_uvrms"] == pytest.approx(1.2, rel=1e-9)


def test_all_devices_close_on_the_total():
    values = noise.read(GOOD / "noise_band.txt")
    devices = [value for name, value in values.items() if noise.DEVICE.match(name)]
    assert len(devices) == 13
    assert math.sqrt(sum(value * value for value in devices)) == pytest.approx(values["inoise_total"], rel=1e-9)


def test_names_with_spaces_are_read():
    values = noise.read(GOOD / "noise_band.txt")
    assert values["inoise_total_n.xdut.xc.xrc0.nr1_body thermal noise"] == pytest.approx(0.94e-6)


# closure of the devices on the total, 4.0 uV summed

@pytest.mark.parametrize("ratio", [1.0099, 0.9901])
def test_closure_just_inside_one_percent(tmp_path, ratio):
    figures = noise.measure(with_total(tmp_path, 4.0e-6 / ratio))
    assert figures["m1_uvrms"] == pytest.approx(3.0, rel=1e-9)


@pytest.mark.parametrize("ratio", [1.0101, 0.9899])
def test_closure_just_past_one_percent_fails(tmp_path, ratio):
    with pytest.raises(MeasureError, match="the devices add up to 4e-06 V"):
        noise.measure(with_total(tmp_path, 4.0e-6 / ratio))


def test_zero_total_fails(tmp_path):
    with pytest.raises(MeasureError, match="the total is 0 V"):
        noise.measure(with_total(tmp_path, 0.0))


# missing pieces

def test_missing_total_fails(tmp_path):
    with pytest.raises(MeasureError, match="no inoise_total"):
        noise.measure(variant(tmp_path, drop={"inoise_total"}))


def test_no_device_totals_fails():
    with pytest.raises(MeasureError, match="no device's total"):
        noise.measure(CASES / "noise" / "no_devices")


# each total is set to the root-sum-square of the devices left (12, 7 and 14.56 uV squared)
@pytest.mark.parametrize("figure, members, total", [
    ("m0_uvrms", M0, math.sqrt(12) * 1e-6),
    ("m1_uvrms", M1, math.sqrt(7) * 1e-6),
    ("m3_uvrms", M3, math.sqrt(14.56) * 1e-6),
])
def test_share_without_members_fails(tmp_path, figure, members, total):
    variant(tmp_path, drop=set(members), replace={"inoise_total": f"inoise_total = {total:.9e}"})
    with pytest.raises(MeasureError, match=f"no device for {figure}"):
        noise.measure(tmp_path)


def test_missing_file_fails(tmp_path):
    shutil.copy(GOOD / "noise_wide.txt", tmp_path)
    with pytest.raises(MeasureError, match="noise_band.txt"):
        noise.measure(tmp_path)


def test_empty_file_fails(tmp_path):
    shutil.copy(GOOD / "noise_wide.txt", tmp_path)
    (tmp_path / "noise_band.txt").write_text("\n")
    with pytest.raises(MeasureError, match="no inoise_total"):
        noise.measure(tmp_path)


# garbled input

@pytest.mark.parametrize("value", ["4.0e-06x", "failed", "", "4.0e-06 1.0e-06"])
def test_garbled_value_fails(tmp_path, value):
    variant(tmp_path, replace={"inoise_total": f"inoise_total = {value}"})
    with pytest.raises(MeasureError, match=":1:"):
        noise.measure(tmp_path)


@pytest.mark.parametrize("line", [
    "inoise_total_n.xdut.xp.xm1_0.nsg13_hv_pmos 1.5e-06",
    "inoise_total_n.xdut.xp.xm1_0.nsg13_hv_pmos=1.5e-06",
    "Index   frequency       inoise_spectrum",
    " = 1.5e-06",
])
def test_line_not_name_equals_value_fails(tmp_path, line):
    variant(tmp_path, add=[line])
    with pytest.raises(MeasureError, match=":39: not 'name = value'"):
        noise.measure(tmp_path)


@pytest.mark.parametrize("value", ["-1.500000e-06", "nan", "inf", "-inf"])
def test_negative_or_not_finite_fails(tmp_path, value):
    variant(tmp_path, replace={M1[0]: f"{M1[0]} = {value}"})
    with pytest.raises(MeasureError, match="is not a noise figure"):
        noise.measure(tmp_path)


# wide spectrum, one pole at 100 kHz in the good case

GOOD_WIDE = GOOD / "noise_wide.txt"
RC_DECK = CASES / "noise" / "rc.sp"
POLE_HZ = 100e3
MIDBAND = 1000.0


def sweep(low=10.0, decades=6):
    return [low * 10 ** (step / 20) for step in range(20 * decades + 1)]


def write_wide(folder, rows, names=noise.WIDE):
    lines = [" ".join(names), *(" ".join(f"{value:.8e}" for value in row) for row in rows)]
    (folder / "noise_wide.txt").write_text("\n".join(lines) + "\n")
    return folder


def one_pole(folder, pole_hz=POLE_HZ, density=lambda frequency: 40e-9, frequencies=None):
    """A spectrum of midband gain 1000 and one pole, with gain_vv at 1 kHz."""
    frequencies = frequencies or sweep()
    gain = MIDBAND / math.sqrt(1 + (1e3 / pole_hz) ** 2)
    rows = [(frequency, density(frequency) * MIDBAND / math.sqrt(1 + (frequency / pole_hz) ** 2), density(frequency), gain)
            for frequency in frequencies]
    return write_wide(folder, rows)


def hand_bandwidth(pole_hz):
    # 1 / (1 + (f/p)^2) integrates to p atan(f/p), and |H(1 kHz)|^2 is 1 / (1 + (1k/p)^2) of the midband
    return pole_hz * (math.atan(10e6 / pole_hz) - math.atan(10 / pole_hz)) * (1 + (1e3 / pole_hz) ** 2)


def good_rows():
    data = table.read(GOOD_WIDE)
    return [list(row) for row in zip(*(data[name] for name in noise.WIDE))]


def edited(folder, edit):
    """The good case's noise_wide.txt with its lines of text passed through edit."""
    lines = GOOD_WIDE.read_text().splitlines()
    (folder / "noise_wide.txt").write_text("\n".join(edit(lines)) + "\n")
    return folder


def test_good_case_by_hand():
    # pi/2 x 100 kHz is 157080 Hz. The sweep leaves out p atan(p/10M) = 1000.0 Hz above
    # 10 MHz and p atan(10/p) = 10.0 Hz below 10 Hz, which gives 156070 Hz against the
    # midband gain. |H(1 kHz)|^2 is 1/1.0001 of the midband, so noise_bw_hz is 156085.3 Hz.
    figures = noise.wide(GOOD)
    assert figures["noise_bw_hz"] == pytest.approx(156085.3, rel=2e-5)
    assert figures["noise_bw_hz"] == pytest.approx(math.pi / 2 * POLE_HZ, rel=0.01)
    assert figures["vin_density_nv"] == pytest.approx(40.0, rel=1e-9)


def test_trapezoid_in_f_is_outside_the_tolerance():
    # The same points integrated in f read 0.2 % high, far outside the 2e-5 above.
    rows = good_rows()
    area = sum(0.5 * (after[0] - before[0]) * ((before[1] / before[2]) ** 2 + (after[1] / after[2]) ** 2)
               for before, after in zip(rows, rows[1:]))
    assert area / rows[0][3] ** 2 / 156085.3 - 1 > 1e-3


@pytest.mark.parametrize("pole_hz", [1e3, 100e3, 1e6])
def test_bandwidth_of_one_pole(tmp_path, pole_hz):
    figures = noise.wide(one_pole(tmp_path, pole_hz))
    assert figures["noise_bw_hz"] == pytest.approx(hand_bandwidth(pole_hz), rel=1e-4)


def test_white_density_between_points(tmp_path):
    # without the 100 kHz point the density comes from 89.1 and 112.2 kHz
    frequencies = [frequency for frequency in sweep() if frequency != 1e5]
    assert len(frequencies) == 120
    one_pole(tmp_path, frequencies=frequencies)
    assert noise.wide(tmp_path)["vin_density_nv"] == pytest.approx(40.0, rel=1e-9)


def test_sloped_density_between_points(tmp_path):
    # 1/f noise is a straight line on log-log, which a straight line on f would miss by 0.5 %
    frequencies = [frequency for frequency in sweep() if frequency != 1e5]
    assert len(frequencies) == 120
    one_pole(tmp_path, density=lambda frequency: 40e-9 * math.sqrt(1e5 / frequency), frequencies=frequencies)
    assert noise.wide(tmp_path)["vin_density_nv"] == pytest.approx(40.0, rel=1e-6)


# ends of the sweep, within 1e-6 of 10 Hz and 10 MHz

def with_ends(folder, first, last):
    frequencies = sweep()
    frequencies[0], frequencies[-1] = first, last
    return one_pole(folder, frequencies=frequencies)


@pytest.mark.parametrize("first, last", [(10 * (1 + 0.5e-6), 10e6), (10 * (1 - 0.5e-6), 10e6),
                                         (10, 10e6 * (1 + 0.5e-6)), (10, 10e6 * (1 - 0.5e-6))])
def test_ends_just_inside(tmp_path, first, last):
    figures = noise.wide(with_ends(tmp_path, first, last))
    assert figures["noise_bw_hz"] == pytest.approx(hand_bandwidth(POLE_HZ), rel=1e-4)


@pytest.mark.parametrize("first, last", [(10 * (1 + 2e-6), 10e6), (10 * (1 - 2e-6), 10e6),
                                         (10, 10e6 * (1 + 2e-6)), (10, 10e6 * (1 - 2e-6))])
def test_ends_just_past_fail(tmp_path, first, last):
    with pytest.raises(MeasureError, match="not 10 to 1e[+]07 Hz"):
        noise.wide(with_ends(tmp_path, first, last))


def test_band_sweep_fails(tmp_path):
    one_pole(tmp_path, frequencies=sweep(decades=3))
    with pytest.raises(MeasureError, match="the sweep runs from 10 to 10000 Hz"):
        noise.wide(tmp_path)


# broken spectra

def test_missing_wide_file_fails(tmp_path):
    shutil.copy(GOOD / "noise_band.txt", tmp_path)
    with pytest.raises(MeasureError, match="noise_wide.txt: No such file"):
        noise.measure(tmp_path)


@pytest.mark.parametrize("name", noise.WIDE)
def test_missing_column_fails(tmp_path, name):
    dropped = noise.WIDE.index(name)
    write_wide(tmp_path, [[value for index, value in enumerate(row) if index != dropped] for row in good_rows()],
               names=[other for other in noise.WIDE if other != name])
    with pytest.raises(MeasureError, match=f"no column {name}"):
        noise.wide(tmp_path)


@pytest.mark.parametrize("line", [
    " 1.00000000e+05  2.82842712e-05  4.0000000x-08  9.99950004e+02",
    " 1.00000000e+05  2.82842712e-05  4.00000000e-08",
    " 1.00000000e+05  2.82842712e-05  4.00000000e-08  9.99950004e+02  1.0",
    "Error: no such vector inoise_spectrum",
])
def test_garbled_line_fails(tmp_path, line):
    edited(tmp_path, lambda lines: [*lines[:81], line, *lines[82:]])
    with pytest.raises(MeasureError, match="noise_wide.txt:82:"):
        noise.wide(tmp_path)


@pytest.mark.parametrize("gain, message", [
    (0.0, "gain_vv is 0, not a gain"),
    (-999.95, "gain_vv is -999.95, not a gain"),
    (float("nan"), "a value is not finite"),
    (float("inf"), "a value is not finite"),
])
def test_gain_not_positive_or_not_finite_fails(tmp_path, gain, message):
    write_wide(tmp_path, [[*row[:3], gain] for row in good_rows()])
    with pytest.raises(MeasureError, match=message):
        noise.wide(tmp_path)


def test_gain_that_changes_fails(tmp_path):
    rows = good_rows()
    rows[50][3] *= 1.001
    write_wide(tmp_path, rows)
    with pytest.raises(MeasureError, match="gain_vv is not one value"):
        noise.wide(tmp_path)


def test_complex_gain_fails(tmp_path):
    write_wide(tmp_path, [[*row, 0.0] for row in good_rows()], names=[*noise.WIDE, "gain_vv"])
    with pytest.raises(MeasureError, match="gain_vv is complex"):
        noise.wide(tmp_path)


@pytest.mark.parametrize("column", [1, 2])
@pytest.mark.parametrize("value", [0.0, -4e-8])
def test_density_not_positive_fails(tmp_path, column, value):
    rows = good_rows()
    rows[30][column] = value
    write_wide(tmp_path, rows)
    with pytest.raises(MeasureError, match="a noise density is not positive"):
        noise.wide(tmp_path)


def test_frequencies_out_of_order_fail(tmp_path):
    rows = good_rows()
    rows[40], rows[41] = rows[41], rows[40]
    write_wide(tmp_path, rows)
    with pytest.raises(MeasureError, match="not positive and rising"):
        noise.wide(tmp_path)


# the testbench writes what the module reads

def test_testbench_writes_the_spectrum_plot():
    lines = [line.strip() for line in (ROOT / "benches" / "noise.sp").read_text().splitlines()]
    wide = lines.index("noise v(out) vin dec 20 10 10meg")
    written = lines.index("wrdata noise_wide.txt onoise_spectrum inoise_spectrum gain_vv")
    assert wide < lines.index("setplot previous", wide) < lines.index("let gain_vv = onoise_spectrum * 0 + $gain", wide) < written
    assert {"set wr_singlescale", "set wr_vecnames"} <= set(lines[wide:written])


# a 1 kOhm resistor into 1.591549 nF on ngspice, with the testbench's lines

def test_rc_deck_on_ngspice(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", str(RC_DECK)], cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert run.returncode == 0, run.stdout + run.stderr
    pole_hz = 1 / (2 * math.pi * 1e3 * 1.591549e-9)
    figures = noise.wide(tmp_path)
    assert figures["noise_bw_hz"] == pytest.approx(hand_bandwidth(pole_hz), rel=1e-4)
    assert figures["noise_bw_hz"] == pytest.approx(math.pi / 2 * pole_hz, rel=0.01)
    # the resistor's own 4kTR at 27 C
    assert figures["vin_density_nv"] == pytest.approx(1e9 * math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3), rel=1e-4)


# the command

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "verlay.measure.noise", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_command_on_good_folder():
    run = command(GOOD)
    assert run.returncode == 0, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    assert figures == pytest.approx({"m0_uvrms": 2.0, "m1_uvrms": 3.0, "m3_uvrms": 1.2, "vin_density_nv": 40.0,
                                     "noise_bw_hz": 156085.3}, rel=2e-5)


def test_command_on_absent_folder_fails(tmp_path):
    run = command(tmp_path / "absent")
    assert run.returncode == 1
    assert "does not exist" in run.stderr
    assert run.stdout == ""


def test_command_on_garbled_folder_fails(tmp_path):
    variant(tmp_path, add=["inoise_total_n.xdut.xp.xm1_0.nsg13_hv_pmos 1.5e-06"])
    run = command(tmp_path)
    assert run.returncode == 1
    assert "not 'name = value'" in run.stderr
    assert run.stdout == ""
