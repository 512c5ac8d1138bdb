import pytest

from verlay import kit
from verlay.kit import KitError


def test_kit_root_without_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit.kit_root()


def test_kit_root_with_unknown_kit_fails():
    with pytest.raises(KitError, match="'nokit'"):
        kit.kit_root("nokit")


def test_kit_root_with_empty_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match=str(tmp_path)):
        kit.kit_root()


def test_kit_root_finds_installed_kit():
    root = kit.kit_root()
    assert root.name == "ihp-sg13g2"
    assert (root / "libs.tech" / "klayout").is_dir()


def test_library_has_thick_oxide_pcells():
    names = kit.library().layout().pcell_names()
    for limits in kit.DEVICES.values():
        assert limits["pcell"] in names
