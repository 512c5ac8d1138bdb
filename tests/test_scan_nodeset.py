import importlib.util
import sys

from conftest import ROOT

sys.path.insert(0, str(ROOT / "benches"))
specification = importlib.util.spec_from_file_location("scan_nodeset", ROOT / "benches" / "scan_nodeset.py")
scan_nodeset = importlib.util.module_from_spec(specification)
specification.loader.exec_module(scan_nodeset)


def convert(tmp_path, monkeypatch, text):
    source, target = tmp_path / "channel.nodeset", tmp_path / "scan.nodeset"
    source.write_text(text)
    monkeypatch.setattr(scan_nodeset, "SOURCE", source)
    monkeypatch.setattr(scan_nodeset, "TARGET", target)
    monkeypatch.setattr(scan_nodeset, "ROWS", 2)
    return scan_nodeset.main(), target


def test_row_guesses_repeated(tmp_path, monkeypatch):
    text = ("* comment\n.nodeset v(col)=1.5\n.nodeset v(xdut.xp.d1)={3.04 + (vdd < 3.3 ? 1 : 0.9) * (vdd - 3.3)}\n"
            ".nodeset v(xdut.xb.trim)=2.05\n")
    status, target = convert(tmp_path, monkeypatch, text)
    assert status == 0
    assert target.read_text().splitlines()[1:] == [
        ".nodeset v(xrow1.d1)={3.04 + (vdd < 3.3 ? 1 : 0.9) * (vdd - 3.3)}",
        ".nodeset v(xrow2.d1)={3.04 + (vdd < 3.3 ? 1 : 0.9) * (vdd - 3.3)}",
    ]


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    status, target = convert(tmp_path, monkeypatch, ".nodeset v(xdut.xp.d1)=3\nnodeset v(out)=2\n")
    assert status == 1
    assert ":2: not a .nodeset line" in capsys.readouterr().err
    assert not target.exists()


def test_no_row_guess_fails(tmp_path, monkeypatch, capsys):
    status, target = convert(tmp_path, monkeypatch, ".nodeset v(col)=1.5\n")
    assert status == 1
    assert "no guess for the row" in capsys.readouterr().err
    assert not target.exists()
