import pytest

from arnica import model, verify

BASE = {"vdd_v": 1.2, "frequency_hz": 1.9e9, "l_primary_h": 1.502e-9, "q": 10.0, "r_low_ohm": 11.95,
        "r_load_ohm": 50.0, "c_shunt_f": 1.5e-12, "r_on_ohm": 3.0, "r_off_ohm": 1e5,
        "rise_s": 25e-12, "fall_s": 25e-12, "duty": 0.5}

# three networks: the committed design's with its lumped stack, a larger inductance with less
# capacitance and a faster switch, and a low supply with slow, uneven edges and a short duty
DESIGNS = {
    "committed network": BASE,
    "tuned network": {**BASE, "l_primary_h": 2.2e-9, "r_low_ohm": 9.0, "c_shunt_f": 1.0e-12, "r_on_ohm": 1.5,
                      "rise_s": 15e-12, "fall_s": 15e-12},
    "low supply": {**BASE, "vdd_v": 0.5, "r_on_ohm": 8.0, "rise_s": 60e-12, "fall_s": 35e-12, "duty": 0.42},
}

POUT_DB = 0.2
DRAIN_EFF_POINTS = 1.0


@pytest.fixture(scope="module")
def ngspice(tmp_path_factory):
    out = tmp_path_factory.mktemp("ideal")
    jobs = [(name, verify.run_ideal, (params, out / name.replace(" ", "_"))) for name, params in DESIGNS.items()]
    results = verify.run_many(jobs, workers=len(jobs), progress=lambda line: None)
    return dict(zip(DESIGNS, results))


@pytest.mark.parametrize("name", DESIGNS)
def test_model_agrees_with_an_ngspice_deck_of_the_ideal_switch(name, ngspice):
    solved = model.IdealStage(DESIGNS[name]).solve()
    reference = ngspice[name]
    assert abs(solved["pout_dbm"] - reference["pout_dbm"]) < POUT_DB
    assert abs(solved["drain_eff_pct"] - reference["drain_eff_pct"]) < DRAIN_EFF_POINTS
    assert solved["drain_peak_v"] == pytest.approx(reference["drain_peak_v"], rel=0.02)


def test_ideal_switch_refuses_a_missing_or_negative_value():
    with pytest.raises(Exception, match="r_on_ohm"):
        model.IdealStage({key: value for key, value in BASE.items() if key != "r_on_ohm"})
    with pytest.raises(Exception, match="c_shunt_f"):
        model.IdealStage({**BASE, "c_shunt_f": -1e-12})
