from verlay import render

PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_built_cell_renders_to_png(built, tmp_path):
    gds, _ = built["guard_ring_substrate_10x10"]
    png = tmp_path / "ring.png"
    assert render.main([str(gds), str(png)]) == 0
    assert png.read_bytes().startswith(PNG_SIGNATURE)


def test_missing_layout_fails(tmp_path, capsys):
    assert render.main([str(tmp_path / "absent.gds"), str(tmp_path / "absent.png")]) == 1
    assert "absent.gds" in capsys.readouterr().err
    assert not (tmp_path / "absent.png").exists()


def test_odd_argument_count_fails(tmp_path):
    assert render.main([str(tmp_path / "one.gds")]) == 2
