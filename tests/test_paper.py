import argparse
from pathlib import Path

import pytest

from arnica import paper
from arnica.errors import ArnicaError

CASES = Path(__file__).parent / "cases" / "paper"


def run_cli(argv):
    parser = argparse.ArgumentParser(prog="python -m arnica paper")
    paper.add_arguments(parser)
    return paper.run(parser.parse_args(argv))


def values(path=None):
    return {result.figure.name: result.value for result in paper.recompute_figures(path)}


# recomputed figures
def test_conventional_range():
    assert values()["conventional_range"] == pytest.approx(16.39, abs=0.005)


def test_minimum_supply():
    assert values()["minimum_supply"] == pytest.approx(0.330, abs=0.005)


def test_load_ratio():
    assert values()["load_ratio"] == pytest.approx(4.50, abs=0.005)


def test_packaged_figures_agree():
    results = paper.check_paper()
    assert [result.figure.name for result in results] == ["conventional_range", "minimum_supply", "load_ratio"]
    assert all(result.agrees for result in results)


# tolerances
@pytest.mark.parametrize("case, name", [
    ("range_just_past.toml", "conventional_range"),
    ("range_just_past_below.toml", "conventional_range"),
    ("supply_just_past.toml", "minimum_supply"),
    ("ratio_just_past.toml", "load_ratio"),
])
def test_tolerance_just_exceeded(case, name):
    with pytest.raises(ArnicaError, match=name):
        paper.check_paper(CASES / case)


def test_tolerance_just_inside():
    paper.check_paper(CASES / "range_just_inside.toml")


def test_cli_fails_past_tolerance(capsys):
    with pytest.raises(ArnicaError, match="load_ratio"):
        run_cli(["--figures", str(CASES / "ratio_just_past.toml")])
    assert "disagrees" in capsys.readouterr().out


# bad figures files
def test_garbled_file():
    with pytest.raises(ArnicaError, match="not valid TOML"):
        paper.check_paper(CASES / "garbled.toml")


def test_missing_file(tmp_path):
    with pytest.raises(ArnicaError, match="no such figures file"):
        paper.check_paper(tmp_path / "absent.toml")


@pytest.mark.parametrize("case, key, text", [
    ("missing_key.toml", "minimum_supply.tolerance_v", "missing"),
    ("text_figure.toml", "load_ratio.paper", "expected a finite number"),
    ("figure_not_table.toml", "conventional_range", "expected a table"),
    ("unknown_key.toml", "minimum_supply.paper_mv", "unknown key"),
    ("negative_tolerance.toml", "conventional_range.tolerance_db", "must not be negative"),
    ("zero_supply.toml", "load_ratio.vdd_min_v", "must be positive"),
])
def test_refused_figures(case, key, text):
    with pytest.raises(ArnicaError) as caught:
        paper.check_paper(CASES / case)
    assert f": {key}: {text}" in str(caught.value)


# command line
def test_cli_prints_the_three_figures(capsys):
    assert run_cli([]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    for line, value, figure in zip(lines[1:], ("16.39", "0.330", "4.50"), ("16.4", "0.33", "5")):
        assert value in line.split()
        assert figure in line.split()
        assert line.endswith("agrees")
