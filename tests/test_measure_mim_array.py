import math
import re
import subprocess
import sys

import pytest

from verlay.measure import mim_array
from verlay.measure.mim_array import RESOLUTION
from verlay.measure.table import MeasureError, main

from conftest import CASES, ROOT, SWEEPS

POINT = "u5_r2_c2_d"
FREQUENCY = 1e3
OMEGA = 2 * math.pi * FREQUENCY


def row(plate, top, bottom, drive=1.0, frequency=FREQUENCY):
    """Header and one AC row for POINT, capacitances in farads."""
    names = [f"v(bot_{POINT})", f"i(vtop_{POINT})", f"v(sub_{POINT})", f"i(vsubtop_{POINT})", f"i(vsubbot_{POINT})"]
    omega = 2 * math.pi * frequency
    values = [(drive, 0.0), (0.0, omega * plate * drive), (drive, 0.0), (1e-15, omega * top * drive), (0.0, omega * bottom * drive)]
    header = " frequency " + " ".join(f"{name} {name}" for name in names)
    data = f" {frequency:.8e} " + " ".join(f"{real:.10e} {imaginary:.10e}" for real, imaginary in values)
    return header + "\n" + data + "\n"


def folder_with(tmp_path, text):
    (tmp_path / mim_array.DATA).write_text(text)
    return tmp_path


# known values

@pytest.mark.parametrize("drive", [1.0, 0.25])
def test_known_capacitances_for_any_drive(tmp_path, drive):
    folder = folder_with(tmp_path, row(10e-12, 3e-15, 140e-15, drive=drive))
    figures = mim_array.measure(folder, [POINT])
    assert figures == pytest.approx({
        f"c_pf_{POINT}": 10.0,
        f"c_top_sub_ff_{POINT}": 3.0,
        f"c_bottom_sub_ff_{POINT}": 140.0,
    }, rel=1e-9)


def test_frequency_is_read_from_the_file(tmp_path):
    folder = folder_with(tmp_path, row(1e-12, 1e-15, 2e-15, frequency=10e3))
    assert mim_array.measure(folder, [POINT])[f"c_pf_{POINT}"] == pytest.approx(1.0, rel=1e-9)


# signs

def test_reversed_plate_current_fails(tmp_path):
    folder = folder_with(tmp_path, row(-10e-12, 3e-15, 140e-15))
    with pytest.raises(MeasureError, match=f"{POINT}: plate-to-plate .* reversed"):
        mim_array.measure(folder, [POINT])


def test_zero_plate_current_fails(tmp_path):
    folder = folder_with(tmp_path, row(0.0, 3e-15, 140e-15))
    with pytest.raises(MeasureError, match="plate-to-plate capacitance is 0 F"):
        mim_array.measure(folder, [POINT])


@pytest.mark.parametrize("top, bottom, side", [(-1.01 * RESOLUTION, 1e-15, "top"), (1e-15, -1.01 * RESOLUTION, "bottom")])
def test_substrate_just_below_resolution_fails(tmp_path, top, bottom, side):
    folder = folder_with(tmp_path, row(1e-12, top, bottom))
    with pytest.raises(MeasureError, match=f"{side} plate to substrate .* reversed"):
        mim_array.measure(folder, [POINT])


@pytest.mark.parametrize("value", [-0.99 * RESOLUTION, 0.0, 0.99 * RESOLUTION])
def test_substrate_within_resolution_reads_zero(tmp_path, value):
    figures = mim_array.measure(folder_with(tmp_path, row(1e-12, value, 5e-15)), [POINT])
    assert figures[f"c_top_sub_ff_{POINT}"] == 0.0
    assert figures[f"c_bottom_sub_ff_{POINT}"] == pytest.approx(5.0, rel=1e-9)


def test_substrate_just_above_resolution_is_kept(tmp_path):
    figures = mim_array.measure(folder_with(tmp_path, row(1e-12, 1.01 * RESOLUTION, 5e-15)), [POINT])
    assert figures[f"c_top_sub_ff_{POINT}"] == pytest.approx(1.01e-3, rel=1e-6)


# missing or garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="mim_array.txt"):
        mim_array.measure(tmp_path, [POINT])


def test_missing_point_fails(tmp_path):
    folder = folder_with(tmp_path, row(1e-12, 1e-15, 2e-15))
    with pytest.raises(MeasureError, match=r"no column i\(vtop_u10p11_r8_c8_d\)"):
        mim_array.measure(folder, [POINT, "u10p11_r8_c8_d"])


def test_missing_drive_column_fails(tmp_path):
    text = row(1e-12, 1e-15, 2e-15).replace(f"v(sub_{POINT})", "v(other)")
    with pytest.raises(MeasureError, match=rf"no column v\(sub_{POINT}\)"):
        mim_array.measure(folder_with(tmp_path, text), [POINT])


def test_garbled_number_fails(tmp_path):
    header, data = row(1e-12, 1e-15, 2e-15).splitlines()
    words = data.split()
    words[4] = "6.28e-9x"
    with pytest.raises(MeasureError, match=":2:"):
        mim_array.measure(folder_with(tmp_path, header + "\n " + " ".join(words) + "\n"), [POINT])


def test_real_columns_from_a_dc_run_fail(tmp_path):
    names = ["frequency", f"v(bot_{POINT})", f"i(vtop_{POINT})"]
    with pytest.raises(MeasureError, match="real, so the deck ran no AC analysis"):
        mim_array.measure(folder_with(tmp_path, " " + " ".join(names) + "\n 1e3 1 1e-9\n"), [POINT])


def test_two_frequencies_fail(tmp_path):
    header, data = row(1e-12, 1e-15, 2e-15).splitlines()
    with pytest.raises(MeasureError, match="one positive frequency"):
        mim_array.measure(folder_with(tmp_path, "\n".join([header, data, data]) + "\n"), [POINT])


def test_zero_drive_fails(tmp_path):
    with pytest.raises(MeasureError, match="drive is 0 V"):
        mim_array.measure(folder_with(tmp_path, row(1e-12, 1e-15, 2e-15, drive=0.0)), [POINT])


def test_main_exits_1_on_missing_file(tmp_path, capsys):
    assert main(mim_array.measure, [str(tmp_path)]) == 1
    assert "mim_array.txt" in capsys.readouterr().err


# sweep points

def test_points_of_the_sweep_file():
    assert mim_array.points(SWEEPS) == ["u5_r2_c2_d", "u10p11_r8_c8_d", "u8p52_r3_c3_d"]


def test_points_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.toml"):
        mim_array.points(tmp_path / "absent.toml")


def test_points_without_mim_array_fail(tmp_path):
    path = tmp_path / "sweeps.toml"
    path.write_text('[[diff_pair]]\nname = "dp"\n')
    with pytest.raises(MeasureError, match="no mim_array point"):
        mim_array.points(path)


def test_points_with_foreign_name_fail(tmp_path):
    path = tmp_path / "sweeps.toml"
    path.write_text('[[mim_array]]\nname = "cap_u5"\n')
    with pytest.raises(MeasureError, match="'cap_u5' does not start with mim_array_"):
        mim_array.points(path)


# the deck itself, on ideal stand-ins

STANDINS = {
    "u5_r2_c2_d": (0.153, 2.0, 14.0),
    "u10p11_r8_c8_d": (10.08, 8.0, 140.0),
    "u8p52_r3_c3_d": (1.01, 1.7, 35.0),
}


def test_deck_on_stand_ins_gives_their_values(tmp_path):
    title, body = (ROOT / "benches" / "mim_array.sp").read_text().split("\n", 1)
    standins = CASES / "mim_array" / "standins.spice"
    (tmp_path / "deck.sp").write_text(f"{title}\n.include {standins}\n{body}")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # -S keeps site-packages out, as the post script must need the standard library alone
    post = subprocess.run([sys.executable, "-S", "-m", "verlay.measure.mim_array", str(tmp_path)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", post.stdout, re.M))
    expected = {}
    for point, (plate, top, bottom) in STANDINS.items():
        expected |= {f"c_pf_{point}": plate, f"c_top_sub_ff_{point}": top, f"c_bottom_sub_ff_{point}": bottom}
    assert set(printed) == set(expected)
    for name, value in expected.items():
        assert float(printed[name]) == pytest.approx(value, rel=1e-3), name
