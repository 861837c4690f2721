import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "specs"


def build(spec, root):
    return subprocess.run([sys.executable, "-m", "arnica", "build", str(spec), "--root", str(root)],
                          cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("case, key", [
    ("missing_key.toml", "supply.vdd_min_v"),
    ("swapped_supply.toml", "supply.vdd_min_v"),
    ("cascode_0u45.toml", "devices.cascode.l_um"),
    ("garbled.toml", "not valid TOML"),
])
def test_bad_specification_writes_nothing(tmp_path, case, key):
    done = build(CASES / case, tmp_path)
    assert done.returncode == 1
    assert key in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_missing_specification_writes_nothing(tmp_path):
    done = build(tmp_path / "absent.toml", tmp_path / "out")
    assert done.returncode == 1
    assert "no such" in done.stderr
    assert not (tmp_path / "out").exists()


def test_default_build_writes_every_view(tmp_path):
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "sg13g2_1g9.toml").write_bytes((ROOT / "designs" / "sg13g2_1g9.toml").read_bytes())
    done = build(ROOT / "specs" / "sg13g2_1g9.toml", tmp_path)
    assert done.returncode == 0, done.stderr
    for path in ("cells/pa_core.spice", "benches/include/load_network.spice",
                 "benches/include/load_network_fixed.spice", "build/gds/pa_core.gds", "lef/pa_core.lef"):
        assert (tmp_path / path).is_file(), path
    # what the tool writes is what the project commits, and the design file is only read
    for path in ("designs/sg13g2_1g9.toml", "cells/pa_core.spice", "benches/include/load_network.spice"):
        assert (tmp_path / path).read_text() == (ROOT / path).read_text(), path


def test_build_without_a_design_file_names_the_search(tmp_path):
    done = build(ROOT / "specs" / "sg13g2_1g9.toml", tmp_path)
    assert done.returncode == 1
    assert "no design file; run python -m arnica optimise" in done.stderr
    assert not (tmp_path / "cells").exists()
