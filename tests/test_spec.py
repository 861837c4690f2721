import argparse
from pathlib import Path

import pytest

from arnica import spec
from arnica.errors import ArnicaError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "specs"


def refusal(case):
    with pytest.raises(ArnicaError) as caught:
        spec.load_spec(CASES / case)
    return str(caught.value)


# accepted files
def test_default_spec_loads():
    loaded = spec.load_spec(ROOT / "specs" / "sg13g2_1g9.toml")
    assert loaded["kit"] == "ihp-sg13g2"
    assert loaded["supply"]["vdd_min_v"] == 0.25
    assert loaded["devices"]["cascode"] == {"model": "sg13_hv_nmos", "l_um": 0.6}
    assert loaded["ratings"]["thick_oxide_min_l_um"] == {"nmos": 0.6, "pmos": 0.5}


@pytest.mark.parametrize("case", ["cascode_0u60.toml", "hv_pmos_0u50.toml"])
def test_thick_oxide_at_its_rating(case):
    spec.load_spec(CASES / case)


def test_cli_reports_valid(capsys):
    parser = argparse.ArgumentParser(prog="python -m arnica check")
    spec.add_arguments(parser)
    path = str(ROOT / "specs" / "sg13g2_1g9.toml")
    assert spec.run(parser.parse_args([path])) == 0
    assert capsys.readouterr().out.strip() == f"{path}: valid"


# refused files, each message naming its key
@pytest.mark.parametrize("case, key, text", [
    ("missing_key.toml", "supply.vdd_min_v", "missing"),
    ("swapped_supply.toml", "supply.vdd_min_v", "not below supply.vdd_max_v"),
    ("equal_supply.toml", "supply.vdd_min_v", "not below supply.vdd_max_v"),
    ("zero_supply.toml", "supply.vdd_min_v", "must be positive"),
    ("negative_frequency.toml", "frequency_hz", "must be positive"),
    ("zero_frequency.toml", "frequency_hz", "must be positive"),
    ("nan_frequency.toml", "frequency_hz", "finite number"),
    ("string_supply.toml", "supply.vdd_max_v", "finite number"),
    ("device_not_table.toml", "devices.switch", "expected a table"),
    ("unknown_kit.toml", "kit", "unknown kit 'nokit'"),
    ("zero_load.toml", "load.resistance_ohm", "must be positive"),
    ("zero_q.toml", "load.q", "must be positive"),
    ("efficiency_over_100.toml", "target.drain_eff_pct", "at most 100"),
    ("efficiency_zero.toml", "target.drain_eff_pct", "above 0"),
    ("unknown_key.toml", "supply.vdd_typ_v", "unknown key"),
    ("unknown_model.toml", "devices.switch.model", "'sg13_uv_nmos'"),
    ("resistor_is_capacitor.toml", "devices.resistor.model", "not the resistor that this role takes"),
    ("lv_rating_over_kit.toml", "ratings.lv_v", "1.65 V"),
    ("hv_rating_over_kit.toml", "ratings.hv_v", "3.3 V"),
    ("mim_rating_over_kit.toml", "ratings.mim_v", "15 V"),
    ("thick_min_nmos_0u59.toml", "ratings.thick_oxide_min_l_um.nmos", "0.6 um"),
    ("thick_min_pmos_0u49.toml", "ratings.thick_oxide_min_l_um.pmos", "0.5 um"),
    ("cascode_0u45.toml", "devices.cascode.l_um", "0.6 um"),
    ("cascode_0u59.toml", "devices.cascode.l_um", "0.6 um"),
    ("cascode_under_spec_rating.toml", "devices.cascode.l_um", "0.7 um"),
    ("hv_pmos_0u49.toml", "devices.chain_pmos.l_um", "0.5 um"),
    ("switch_0u12.toml", "devices.switch.l_um", "0.13 um"),
])
def test_refused(case, key, text):
    message = refusal(case)
    assert f": {key}: " in message
    assert text in message


def test_garbled_file():
    assert "not valid TOML" in refusal("garbled.toml")


def test_missing_file():
    assert "no such specification file" in refusal("absent.toml")
