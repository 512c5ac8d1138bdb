import math

import pytest

from verlay.measure import table
from verlay.measure.table import MeasureError

from conftest import CASES

WRDATA = CASES / "wrdata"


def write(tmp_path, text):
    path = tmp_path / "run.txt"
    path.write_text(text)
    return path


# what ngspice writes (tests/cases/wrdata/probe.sp)

def test_real_columns_read_by_name():
    data = table.read(WRDATA / "dc.txt")
    assert list(data) == ["v-sweep", "v(b)", "i(V1)"]
    assert data["v-sweep"] == [0.0, 0.5, 1.0]
    assert data["v(b)"] == [0.0, 0.5, 1.0]


def test_complex_columns_pair_up():
    data = table.read(WRDATA / "ac.txt")
    assert list(data) == ["frequency", "v(b)", "i(V1)"]
    current = data["i(V1)"][0]
    assert isinstance(current, complex)
    # 1 nF behind 1 kOhm at 1 kHz draws 2 pi f C from the source
    assert current.imag == pytest.approx(-2 * math.pi * 1e3 * 1e-9, rel=1e-3)


# missing or garbled input fails

def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="absent.txt"):
        table.read(tmp_path / "absent.txt")


def test_header_alone_fails(tmp_path):
    with pytest.raises(MeasureError, match="no data"):
        table.read(write(tmp_path, " v-sweep v(b)\n"))


def test_short_row_fails(tmp_path):
    with pytest.raises(MeasureError, match=":3: 1 values under 2 columns"):
        table.read(write(tmp_path, " v-sweep v(b)\n 0 1\n 0.5\n"))


def test_word_in_data_fails(tmp_path):
    with pytest.raises(MeasureError, match=":2:"):
        table.read(write(tmp_path, " v-sweep v(b)\n 0 failed\n"))


@pytest.mark.parametrize("word", ["nan", "inf", "-inf"])
def test_value_not_finite_fails(tmp_path, word):
    with pytest.raises(MeasureError, match="not finite"):
        table.read(write(tmp_path, f" v-sweep v(b)\n 0 {word}\n"))


def test_name_repeated_apart_fails(tmp_path):
    with pytest.raises(MeasureError, match="repeats"):
        table.read(write(tmp_path, " v-sweep v(b) i(V1) v(b)\n 0 1 2 3\n"))


def test_absent_column_fails():
    data = table.read(WRDATA / "dc.txt")
    with pytest.raises(MeasureError, match="no column i\\(Vout\\)"):
        table.column(data, "i(Vout)")


# run folder and report

def test_run_folder_from_environment(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert table.run_folder([]) == tmp_path


def test_no_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasureError, match="SIGNOFF_DIR"):
        table.run_folder([])


def test_absent_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError, match="does not exist"):
        table.run_folder([str(tmp_path / "gone")])


def test_report_prints_name_equals_value(capsys):
    table.report({"r_gohm": 80.5, "c_pf": 10.0})
    assert capsys.readouterr().out == "r_gohm = 80.5\nc_pf = 10\n"


def test_report_refuses_non_finite_and_prints_nothing(capsys):
    with pytest.raises(MeasureError, match="c_pf"):
        table.report({"r_gohm": 80.5, "c_pf": math.nan})
    assert capsys.readouterr().out == ""


def test_main_exits_1_with_message(tmp_path, capsys):
    def measure(folder):
        return table.read(folder / "absent.txt")

    assert table.main(measure, [str(tmp_path)]) == 1
    assert "error:" in capsys.readouterr().err
