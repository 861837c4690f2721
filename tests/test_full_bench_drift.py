import re
from pathlib import Path

import pytest

from arnica import verify
from arnica.errors import ArnicaError
from arnica.ngspice import run_deck

ROOT = Path(__file__).parents[1]
BENCH = ROOT / "benches" / "full.sp"
STAND_IN = ROOT / "tests" / "cases" / "bench" / "drifting_core.spice"


def drifting_run(folder, slope_p_mv, slope_n_mv):
    """The full bench on a stand-in core whose cascode gates ramp at the given rates."""
    text = BENCH.read_text()
    if not re.search(r"(?m)^if cg_drift_mv > 6$", text):
        raise AssertionError("benches/full.sp has no drift check at 6 mV")
    lines = text.splitlines()
    lines[1:1] = [f".param slope_p={slope_p_mv / 1000:g} slope_n={slope_n_mv / 1000:g}", f".include {STAND_IN}"]
    deck = "\n".join(lines).replace(".include include/", f".include {BENCH.parent}/include/") + "\n"
    run_deck(deck, folder)
    return (Path(folder) / "run.log").read_text()


# a run just past the bound is voided, whichever half drifts
@pytest.mark.parametrize("slopes", [(6.1, 0.0), (0.0, 6.1), (6.1, 1.0), (1.0, 6.1)])
def test_drift_past_the_bound_voids_the_run(tmp_path, slopes):
    log = drifting_run(tmp_path / "run", *slopes)
    assert re.search(r"(?m)^Error: the cascode gate drifts by 6\.1\d* mV", log), log[-2000:]
    assert not re.search(r"(?m)^pout_dbm = ", log)
    with pytest.raises(ArnicaError, match="error"):
        verify.read_full(tmp_path / "run")


# just inside the bound the run counts and reports the larger drift of the two halves
@pytest.mark.parametrize("slopes", [(5.9, 1.0), (1.0, 5.9)])
def test_drift_inside_the_bound_counts(tmp_path, slopes):
    log = drifting_run(tmp_path / "run", *slopes)
    assert "Error" not in log
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", log))
    assert float(figures["cg_drift_mv"]) == pytest.approx(5.9, abs=0.01)
    assert float(figures["cg_p_v"]) != float(figures["cg_n_v"])
