import math
from pathlib import Path

import pytest

from arnica import settle, verify
from arnica.design import load_design
from arnica.errors import ArnicaError

ROOT = Path(__file__).parents[1]
DESIGN = ROOT / "designs" / "sg13g2_1g9.toml"
NATURAL = {"pout_dbm": 19.40, "drain_eff_pct": 48.40, "imbalance_db": 0.001, "cg_p_v": 1.850, "cg_n_v": 1.850}


def shifted(**offsets):
    return {name: value + offsets.get(name, 0.0) for name, value in NATURAL.items()}


# the agreement either way, just inside and just past each limit
@pytest.mark.parametrize("sign", [1, -1])
def test_pout_just_past_the_agreement_misses(sign):
    assert settle.judge(shifted(pout_dbm=sign * 0.0501), NATURAL)[1]
    assert not settle.judge(shifted(pout_dbm=sign * 0.0499), NATURAL)[1]
    assert settle.judge(NATURAL, shifted(pout_dbm=sign * 0.0501))[1]


@pytest.mark.parametrize("sign", [1, -1])
def test_drain_eff_just_past_the_agreement_misses(sign):
    diff, misses = settle.judge(shifted(drain_eff_pct=sign * 0.301), NATURAL)
    assert diff["drain_eff_pct"] == pytest.approx(sign * 0.301)
    assert misses and "drain_eff" in misses[0]
    assert not settle.judge(shifted(drain_eff_pct=sign * 0.299), NATURAL)[1]
    assert settle.judge(NATURAL, shifted(drain_eff_pct=sign * 0.301))[1]


@pytest.mark.parametrize("broken", [{"pout_dbm": math.nan}, {"drain_eff_pct": "48.4"}, {"cg_n_v": None}])
def test_garbled_figure_fails(broken):
    with pytest.raises(ArnicaError, match="expected a finite number"):
        settle.judge({**NATURAL, **broken}, NATURAL)
    with pytest.raises(ArnicaError, match="natural run"):
        settle.judge(NATURAL, {**NATURAL, **broken})


def test_missing_figure_fails():
    natural = dict(NATURAL)
    del natural["imbalance_db"]
    with pytest.raises(ArnicaError, match="imbalance_db"):
        settle.judge(NATURAL, natural)


@pytest.mark.parametrize("cycles", [1, 2.5, True])
def test_natural_deck_needs_whole_cycles(tmp_path, cycles):
    with pytest.raises(ArnicaError, match="cycles"):
        verify.natural_deck(load_design(DESIGN), "ff", 125, 1.2, tmp_path / "run", "/kit", cycles)


def test_natural_deck_keeps_only_its_last_cycle(tmp_path):
    deck = verify.natural_deck(load_design(DESIGN), "ff", 125, 1.2, tmp_path / "run", "/kit", 400)
    tran = [line.split() for line in deck.splitlines() if line.startswith(".tran ")]
    assert len(tran) == 1
    # it stops 5 ps past the 400th cycle, as the bench does, and keeps the 400th
    assert float(tran[0][2]) == pytest.approx(400 / 1.9e9 + 5e-12, rel=1e-8)
    assert float(tran[0][3]) * 1.9e9 == pytest.approx(399)
    assert "alterparam" not in deck and "\nreset\n" not in deck


# the shortened bench against 400 cycles of natural settling, ff and 125 C on the schematic
def test_bench_holds_natural_settling(tmp_path):
    design = load_design(DESIGN)
    bench = verify.run_full(design, "ff", 125, 1.2, tmp_path / "bench")
    natural = verify.run_natural(design, "ff", 125, 1.2, tmp_path / "natural", 400)
    diff, misses = settle.judge(bench, natural)
    assert not misses, misses
    assert natural["cg_drift_mv"] < 0.1
