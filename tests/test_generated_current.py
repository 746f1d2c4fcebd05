"""The committed netlists and stimulus files equal what their generators write now."""

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("generator, output", [
    ("spice/gen_tg8t_array.py", "spice/tg8t_array.spice"),
    ("spice/gen_poisebank_core.py", "spice/poisebank_core.spice"),
])
def test_netlist_is_current(generator, output):
    module = load(ROOT / generator)
    assert "\n".join(module.lines()) + "\n" == (ROOT / output).read_text()


def test_stimulus_is_current(tmp_path, monkeypatch):
    module = load(ROOT / "benches/gen_stimulus.py")
    monkeypatch.setattr(module, "HERE", tmp_path)
    module.main()
    written = sorted(path.name for path in tmp_path.iterdir())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (ROOT / "benches" / name).read_text(), name
