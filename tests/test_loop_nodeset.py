import importlib.util

from conftest import ROOT

SCRIPT = ROOT / "benches" / "loop_nodeset.py"

specification = importlib.util.spec_from_file_location("loop_nodeset", SCRIPT)
loop_nodeset = importlib.util.module_from_spec(specification)
specification.loader.exec_module(loop_nodeset)


def convert(tmp_path, monkeypatch, text):
    source, target = tmp_path / "channel.nodeset", tmp_path / "loop.nodeset"
    source.write_text(text)
    monkeypatch.setattr(loop_nodeset, "SOURCE", source)
    monkeypatch.setattr(loop_nodeset, "TARGET", target)
    monkeypatch.setattr(loop_nodeset, "IDLE_ROWS", 2)
    return loop_nodeset.main(), target


def test_rows_renamed_and_repeated(tmp_path, monkeypatch):
    text = ("* comment\n.nodeset v(col)=1.5\n"
            ".nodeset v(xdut.xp.d1)={3.04 + (vdd < 3.3 ? 1 : 0.9) * (vdd - 3.3)}\n"
            ".nodeset v(xdut.xb.trim)=2.05\n.nodeset v(xdut.ti)=1.32\n")
    status, target = convert(tmp_path, monkeypatch, text)
    assert status == 0
    line = "={3.04 + (vdd < 3.3 ? 1 : 0.9) * (vdd - 3.3)}"
    assert target.read_text().splitlines()[1:] == [
        ".nodeset v(col)=1.5",
        ".nodeset v(xrow0.d1)" + line,
        ".nodeset v(xidle1.d1)" + line,
        ".nodeset v(xidle2.d1)" + line,
        ".nodeset v(xbias.trim)=2.05",
        ".nodeset v(ti)=1.32",
        ".nodeset v(xf)=1.5",
    ]


def test_garbled_line_fails(tmp_path, monkeypatch, capsys):
    status, target = convert(tmp_path, monkeypatch, ".nodeset v(col)=1.5\n.nodeset v(out) = 2\n")
    assert status == 1
    assert ":2: not a .nodeset line" in capsys.readouterr().err
    assert not target.exists()


def test_unclosed_expression_fails(tmp_path, monkeypatch, capsys):
    status, target = convert(tmp_path, monkeypatch, ".nodeset v(col)={1.5 + (vdd - 3.3)\n")
    assert status == 1
    assert not target.exists()
