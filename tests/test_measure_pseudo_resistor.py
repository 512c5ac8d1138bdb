import math
import shutil
import subprocess
import sys

import pytest

from verlay.measure import pseudo_resistor as measure
from verlay.measure.table import MeasureError

from conftest import CASES, ROOT, SWEEPS

SUFFIXES = ["w0p3_l0p45_s2", "w0p3_l1_s2", "w0p3_l0p45_s4"]
PI = math.pi


def dc_text(levels=None, v1=2.7, gate=2.6, sweep=(-1e-3, 0.0, 1e-3)):
    """A DC table for one point, w1, from the conductance of each gate level."""
    levels = levels or {"read": 1e-11, "off": 1e-16, "reset": 1e-6}
    header = ["v-sweep", "v(v1)", "v(rep_w1)"] + [f"i(vb{level}_w1)" for level in levels]
    rows = [[value, v1, gate] + [value * conductance for conductance in levels.values()] for value in sweep]
    return " ".join(header) + "\n" + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows)


def tran_text(rise=1e-4):
    return "time vnode_w1\n0 0\n1e-6 0\n2e-6 %g\n" % rise


def run_folder(tmp_path, dc=None, tran=None):
    if dc is not None:
        (tmp_path / measure.DC_TABLE).write_text(dc)
    if tran is not None:
        (tmp_path / measure.TRAN_TABLE).write_text(tran)
    return tmp_path


# resistance from two points

def test_resistance_counted_into_the_source():
    assert measure.resistance([-1e-3, 0.0, 1e-3], [-1e-14, 0.0, 1e-14]) == pytest.approx(1e11)


def test_resistance_counted_out_of_the_source():
    assert measure.resistance([-1e-3, 0.0, 1e-3], [1e-14, 0.0, -1e-14]) == pytest.approx(1e11)


def test_resistance_uses_the_ends_of_the_sweep():
    assert measure.resistance([-1e-3, 1e-3], [-3e-14, 1e-14]) == pytest.approx(5e10)


def test_two_points_are_enough_and_one_fails():
    assert measure.resistance([0.0, 1e-3], [0.0, 1e-9]) == pytest.approx(1e6)
    with pytest.raises(MeasureError, match="two points"):
        measure.resistance([1e-3], [1e-9])


def test_zero_current_step_fails_rather_than_infinity():
    with pytest.raises(MeasureError, match="no finite resistance"):
        measure.resistance([-1e-3, 0.0, 1e-3], [2e-19, 2e-19, 2e-19])


def test_sweep_that_does_not_move_fails():
    with pytest.raises(MeasureError, match="does not move"):
        measure.resistance([1e-3, 1e-3], [0.0, 1e-9])


def test_unequal_columns_fail():
    with pytest.raises(MeasureError, match="3 voltages against 2 currents"):
        measure.resistance([-1e-3, 0.0, 1e-3], [0.0, 1e-9])


# figures from the tables

def test_figures_of_one_point(tmp_path):
    figures = measure.measure(run_folder(tmp_path, dc_text(), tran_text()), ["w1"])
    assert figures["r_read_gohm_w1"] == pytest.approx(100, rel=1e-6)
    assert figures["vsg_read_mv_w1"] == pytest.approx(100, rel=1e-6)
    assert figures["f_hp_hz_w1"] == pytest.approx(1 / (2 * PI * 1e11 * 12e-12), rel=1e-6)
    assert figures["r_reset_mohm_w1"] == pytest.approx(1, rel=1e-6)
    assert figures["release_charge_fc_w1"] == pytest.approx(1.2, rel=1e-6)


def test_off_ratio_is_off_over_readout(tmp_path):
    figures = measure.measure(run_folder(tmp_path, dc_text(), tran_text()), ["w1"])
    assert figures["r_off_ratio_w1"] == pytest.approx(1e5, rel=1e-6)


def test_release_charge_keeps_its_sign(tmp_path):
    figures = measure.measure(run_folder(tmp_path, dc_text(), tran_text(rise=-1e-4)), ["w1"])
    assert figures["release_charge_fc_w1"] == pytest.approx(-1.2, rel=1e-6)


def test_replica_level_is_read_at_the_middle_of_the_sweep(tmp_path):
    text = dc_text().replace("2.60000000e+00", "2.58000000e+00", 2).replace("2.58000000e+00", "2.60000000e+00", 1)
    figures = measure.measure(run_folder(tmp_path, text, tran_text()), ["w1"])
    assert figures["vsg_read_mv_w1"] == pytest.approx(120, rel=1e-6)


# missing or garbled input

def test_missing_dc_table_fails(tmp_path):
    with pytest.raises(MeasureError, match=measure.DC_TABLE):
        measure.measure(run_folder(tmp_path, tran=tran_text()), ["w1"])


def test_missing_tran_table_fails(tmp_path):
    with pytest.raises(MeasureError, match=measure.TRAN_TABLE):
        measure.measure(run_folder(tmp_path, dc=dc_text()), ["w1"])


@pytest.mark.parametrize("column", ["i(vboff_w1)", "v(rep_w1)", "v(v1)", "v-sweep"])
def test_missing_dc_column_fails(tmp_path, column):
    text = dc_text().replace(column, "i(vother)", 1)
    with pytest.raises(MeasureError, match="no column"):
        measure.measure(run_folder(tmp_path, text, tran_text()), ["w1"])


def test_point_without_columns_fails(tmp_path):
    with pytest.raises(MeasureError, match="w2"):
        measure.measure(run_folder(tmp_path, dc_text(), tran_text()), ["w1", "w2"])


def test_garbled_dc_value_fails(tmp_path):
    lines = dc_text().splitlines()
    words = lines[1].split()
    words[3] = words[3].replace("e", "x")
    text = "\n".join([lines[0], " ".join(words)] + lines[2:]) + "\n"
    with pytest.raises(MeasureError, match=":2:"):
        measure.measure(run_folder(tmp_path, text, tran_text()), ["w1"])


def test_transient_of_one_time_point_fails(tmp_path):
    with pytest.raises(MeasureError, match="two time points"):
        measure.measure(run_folder(tmp_path, dc_text(), "time vnode_w1\n0 0\n"), ["w1"])


def test_main_exits_1_on_missing_tables(tmp_path, capsys):
    assert measure.table.main(measure.measure, [str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err


# sweep points

def test_points_are_those_of_the_sweep_file():
    assert measure.points(SWEEPS) == SUFFIXES


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.toml"):
        measure.points(tmp_path / "absent.toml")


def test_garbled_sweep_file_fails(tmp_path):
    path = tmp_path / "sweeps.toml"
    path.write_text('[[pseudo_resistor]\nname = "pseudo_resistor_w1"\n')
    with pytest.raises(MeasureError, match="sweeps.toml"):
        measure.points(path)


@pytest.mark.parametrize("text", ['[[diff_pair]]\nname = "dp"\n', '[[pseudo_resistor]]\nname = "pr_w1"\n',
                                  '[[pseudo_resistor]]\nname = "pseudo_resistor_"\n', '[[pseudo_resistor]]\nw = 1.0\n'],
                         ids=["none", "prefix", "empty", "unnamed"])
def test_sweep_file_without_good_points_fails(tmp_path, text):
    path = tmp_path / "sweeps.toml"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.points(path)


# the deck on ideal stand-ins (tests/cases/pseudo_resistor/standins.sp)

STANDINS = {
    # readout GOhm, off over readout, reset MOhm, gate-to-a fF
    "w0p3_l0p45_s2": (100, 1e5, 1, 0.1),
    "w0p3_l1_s2": (250, 4e5, 2, 0.2),
    "w0p3_l0p45_s4": (50, 2e4, 0.5, 0.4),
}


@pytest.fixture(scope="module")
def standin_figures(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("standins")
    title, rest = (ROOT / "benches" / "pseudo_resistor.sp").read_text().split("\n", 1)
    include = CASES / "pseudo_resistor" / "standins.sp"
    (folder / "run.sp").write_text(f"{title}\n.include {include}\n{rest}")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    post = subprocess.run([sys.executable, "-m", "verlay.measure.pseudo_resistor", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert post.returncode == 0, post.stderr
    figures = {}
    for line in post.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.mark.parametrize("suffix", SUFFIXES)
def test_standin_resistances(standin_figures, suffix):
    read, ratio, reset, _ = STANDINS[suffix]
    assert standin_figures[f"r_read_gohm_{suffix}"] == pytest.approx(read, rel=1e-4)
    assert standin_figures[f"r_off_ratio_{suffix}"] == pytest.approx(ratio, rel=1e-4)
    assert standin_figures[f"r_reset_mohm_{suffix}"] == pytest.approx(reset, rel=1e-4)
    assert standin_figures[f"f_hp_hz_{suffix}"] == pytest.approx(1 / (2 * PI * read * 1e9 * 12e-12), rel=1e-4)


@pytest.mark.parametrize("suffix", SUFFIXES)
def test_standin_replica_level(standin_figures, suffix):
    assert standin_figures[f"vsg_read_mv_{suffix}"] == pytest.approx(100, rel=1e-4)


@pytest.mark.parametrize("suffix", SUFFIXES)
def test_standin_release_charge(standin_figures, suffix):
    # the gate moves from 0 V to 2.6 V, and its capacitor shares the charge with 12 pF
    coupling = STANDINS[suffix][3] * 1e-15
    expected = coupling * 2.6 * 12e-12 / (12e-12 + coupling) / 1e-15
    assert standin_figures[f"release_charge_fc_{suffix}"] == pytest.approx(expected, rel=1e-3)


def test_standin_run_prints_six_figures_a_point(standin_figures):
    assert len(standin_figures) == 6 * len(SUFFIXES)
