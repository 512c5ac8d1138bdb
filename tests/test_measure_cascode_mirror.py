import subprocess
import sys

import pytest

from verlay.measure import cascode_mirror
from verlay.measure.table import MeasureError

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "cascode_mirror.sp"
HEADER = " v-sweep iin_n_w1_l1_1to10 iout_n_w1_l1_1to10\n"


def write(folder, text):
    (folder / cascode_mirror.FILE).write_text(text)
    return folder


def table(rows, header=HEADER):
    return header + "".join(" ".join(f"{value:.9e}" for value in row) + "\n" for row in rows)


def n_rows(iout_nominal, rout=100e6, iin=1e-6):
    """Sweep rows of an n-channel point: out rises by 0.1 V a row, its current by 0.1 / rout."""
    return [(dv, iin, iout_nominal + dv / rout) for dv in (-0.1, 0.0, 0.1)]


# ratio from the point's name

@pytest.mark.parametrize("point, units", [("n_w1_l20_1to10", 10), ("p_w2_l12_10to1", 0.1), ("n_w2_l15_2to2", 1)])
def test_ratio_from_name(point, units):
    assert cascode_mirror.ratio(point) == pytest.approx(units)


@pytest.mark.parametrize("point", ["n_w1_l20", "n_w1_l20_1to", "n_w1_l20_0to10", "n_w1_l20_1to0", "n_w1_l20_1to10x"])
def test_ratio_from_garbled_name_fails(point):
    with pytest.raises(MeasureError, match="REFERENCEtoOUTPUT"):
        cascode_mirror.ratio(point)


# ratio error just past the row's 0.5 % both ways

@pytest.mark.parametrize("iout, error", [(10.0501e-6, 0.501), (9.9499e-6, -0.501)])
def test_ratio_error_just_past_half_a_percent(tmp_path, iout, error):
    figures = cascode_mirror.measure(write(tmp_path, table(n_rows(iout))))
    assert figures["ratio_error_pct_n_w1_l1_1to10"] == pytest.approx(error, abs=1e-6)
    assert figures["abs_ratio_error_pct_n_w1_l1_1to10"] == pytest.approx(0.501, abs=1e-6)


def test_ratio_error_of_p_channel_currents_out_of_the_pins():
    assert cascode_mirror.ratio_error_pct(-0.5e-6, -5.01e-6, 10) == pytest.approx(0.2)


def test_output_flowing_the_wrong_way_is_a_large_error():
    assert cascode_mirror.ratio_error_pct(1e-6, -10e-6, 10) == pytest.approx(-200)


def test_zero_input_current_fails():
    with pytest.raises(MeasureError, match="input current is zero"):
        cascode_mirror.ratio_error_pct(0.0, 10e-6, 10)


# output resistance

@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_rout_from_rows_in_either_order(tmp_path, order):
    rows = n_rows(10e-6, rout=250e6)[::order]
    figures = cascode_mirror.measure(write(tmp_path, table(rows)))
    assert figures["rout_mohm_n_w1_l1_1to10"] == pytest.approx(250, rel=1e-6)
    assert figures["ratio_error_pct_n_w1_l1_1to10"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("swap", [False, True])
def test_rout_from_two_points_in_either_order(swap):
    low, high = (-0.1, 1.0e-6), (0.1, 1.002e-6)
    if swap:
        low, high = high, low
    assert cascode_mirror.rout_mohm(*low, *high) == pytest.approx(100)


def test_p_channel_rout_is_positive():
    # the current into a p-channel output is negative and grows towards zero as out rises
    assert cascode_mirror.rout_mohm(-0.1, -5.001e-6, 0.1, -4.999e-6) == pytest.approx(100)


def test_flat_current_fails_rather_than_infinite(tmp_path):
    write(tmp_path, table([(dv, 1e-6, 10e-6) for dv in (-0.1, 0.0, 0.1)]))
    with pytest.raises(MeasureError, match="does not change"):
        cascode_mirror.measure(tmp_path)


# missing or garbled input fails

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="cascode_mirror.txt"):
        cascode_mirror.measure(tmp_path)


def test_missing_input_column_fails(tmp_path):
    rows = [(dv, iout) for dv, _, iout in n_rows(10e-6)]
    write(tmp_path, table(rows, header=" v-sweep iout_n_w1_l1_1to10\n"))
    with pytest.raises(MeasureError, match="no column iin_n_w1_l1_1to10"):
        cascode_mirror.measure(tmp_path)


def test_no_output_column_fails(tmp_path):
    write(tmp_path, table([(0.0, 1e-6)], header=" v-sweep iin_n_w1_l1_1to10\n"))
    with pytest.raises(MeasureError, match="no iout_ column"):
        cascode_mirror.measure(tmp_path)


def test_other_scale_than_the_dc_sweep_fails(tmp_path):
    write(tmp_path, table(n_rows(10e-6), header=HEADER.replace("v-sweep", "time")))
    with pytest.raises(MeasureError, match="no column v-sweep"):
        cascode_mirror.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    write(tmp_path, table(n_rows(10e-6)) + " 0.2 1e-06 failed\n")
    with pytest.raises(MeasureError, match=":5:"):
        cascode_mirror.measure(tmp_path)


def test_non_finite_current_fails(tmp_path):
    write(tmp_path, table(n_rows(10e-6)).replace("1.000000000e-06", "nan", 1))
    with pytest.raises(MeasureError, match="not finite"):
        cascode_mirror.measure(tmp_path)


def test_sweep_without_nominal_point_fails(tmp_path):
    write(tmp_path, table([(dv, 1e-6, 10e-6 + dv * 1e-8) for dv in (-0.1, 0.05, 0.1)]))
    with pytest.raises(MeasureError, match="nominal"):
        cascode_mirror.measure(tmp_path)


def test_sweep_on_one_side_fails(tmp_path):
    write(tmp_path, table([(dv, 1e-6, 10e-6 + dv * 1e-8) for dv in (0.0, 0.05, 0.1)]))
    with pytest.raises(MeasureError, match="both sides"):
        cascode_mirror.measure(tmp_path)


def test_two_rows_fail(tmp_path):
    write(tmp_path, table(n_rows(10e-6)[:2]))
    with pytest.raises(MeasureError, match="2 sweep values"):
        cascode_mirror.measure(tmp_path)


def test_script_exits_1_on_missing_file(tmp_path):
    result = subprocess.run([sys.executable, "-m", "verlay.measure.cascode_mirror", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stdout == ""
    assert "cascode_mirror.txt" in result.stderr


# the testbench itself on ideal stand-ins

def test_bench_on_stand_ins_gives_their_ratio_error_and_rout(tmp_path):
    title, body = BENCH.read_text().split("\n", 1)
    deck = tmp_path / "bench.sp"
    deck.write_text(f"{title}\n.param vdd = 3.3\n.include {CASES / 'cascode_mirror_standins.sp'}\n{body}")
    subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, check=True)
    result = subprocess.run([sys.executable, "-m", "verlay.measure.cascode_mirror", str(tmp_path)],
                            cwd=ROOT, capture_output=True, text=True, check=True)
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    figures = {name: float(value) for name, value in printed.items()}

    # out at 1.5 V (n) or 1.3 V (p) against s at 0 V or 3.3 V
    expected = {
        "n_w1_l20_1to10": (100 * (1.5 / 200e6) / 10e-6, 200),
        "n_w2_l15_2to2": (100 * (1.5 / 100e6) / 5e-6, 100),
        "p_w2_l12_1to10": (100 * (2.0 / 400e6) / 5e-6, 400),
        "p_w2_l12_10to1": (100 * (2.0 / 2e9) / 0.5e-6, 2000),
    }
    assert len(figures) == 3 * len(expected)
    for point, (error, rout) in expected.items():
        assert figures[f"ratio_error_pct_{point}"] == pytest.approx(error, rel=1e-4), point
        assert figures[f"abs_ratio_error_pct_{point}"] == pytest.approx(error, rel=1e-4), point
        assert figures[f"rout_mohm_{point}"] == pytest.approx(rout, rel=1e-4), point
