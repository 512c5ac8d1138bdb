import os
import subprocess
import sys
from pathlib import Path

import pytest

from verlay import kit
from verlay.kit import KitError

ROOT = Path(__file__).resolve().parents[1]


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



def test_library_leaves_other_processes_preprocessed_modules_alone(tmp_path):
    # The kit writes and removes fixed names such as bondpad_code_pre.py in the
    # temp folder. Another build's file of that name must survive our load.
    decoy = tmp_path / "bondpad_code_pre.py"
    decoy.write_text("another build's file\n")
    environment = dict(os.environ, TMPDIR=str(tmp_path))
    code = "import verlay.kit as kit; kit.library()"
    subprocess.run([sys.executable, "-c", code], env=environment, check=True, cwd=ROOT)
    assert decoy.read_text() == "another build's file\n"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["bondpad_code_pre.py"]
