import copy
from pathlib import Path

import klayout.db as db
import pytest

from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.layout import checks, kit
from arnica.layout.currents import hold_plan, leg_loads
from arnica.layout.rings import PSD_OVER
from arnica.spec import load_spec

ROOT = Path(__file__).parents[1]
DESIGNS = {"committed": ROOT / "designs" / "sg13g2_1g9.toml", "small": ROOT / "tests" / "cases" / "layout" / "small.toml"}


def spec():
    return load_spec(ROOT / "specs" / "sg13g2_1g9.toml")


def draw(design, folder):
    from arnica.layout.build import build_layout

    gds, record = folder / "pa_core.gds", folder / "pa_core.currents.json"
    core = build_layout(design, spec(), str(gds), str(record))
    return core, gds, record


@pytest.fixture(scope="module", params=sorted(DESIGNS))
def drawn(request, tmp_path_factory):
    design = load_design(DESIGNS[request.param])
    core, gds, record = draw(design, tmp_path_factory.mktemp(request.param))
    return request.param, design, core, gds, record


def region(gds, layer):
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    return db.Region(top.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()


# the layout's own checks on both designs
def test_guard_rings(drawn):
    _, _, _, gds, _ = drawn
    report = checks.ring_report(gds)
    assert report["findings"] == []
    assert report["groups"] == {"NMOS": 20, "PMOS": 8}


def test_currents(drawn):
    _, _, _, gds, record = drawn
    assert checks.check_currents(gds, record) == []


# the floor plan
def test_every_plate_and_shunt_drawn(drawn):
    _, design, core, gds, _ = drawn
    plates = design["hold"]["plates"]
    shunts = 2 if design["shunt"]["w_um"] > 0 else 0
    assert region(gds, "MIM").count() == 2 * plates + shunts
    nets = [net for net, _, _ in core.band.plates]
    assert nets.count("cg_p") == plates and nets.count("cg_n") == plates


def test_plates_lie_over_the_cascode_row_and_mirror(drawn):
    _, design, core, _, _ = drawn
    band, power = core.band, core.power
    w = design["hold"]["w_um"]
    for net in ("cg_p", "cg_n"):
        placed = {(round(x, 3), round(y, 3)) for n, x, y in band.plates if n == net}
        images = {(round(2 * band.xc - x - w, 3), y) for x, y in placed}
        # an odd plate of a half has no image in its own half
        assert len(placed - images) == design["hold"]["plates"] % 2
        for x, y in placed:
            assert power.x0 <= x and x + w <= power.x1 and y > power.y_collector[1]


def test_pads_beside_the_collectors_and_mirrored(drawn):
    _, _, core, _, _ = drawn
    cell, power = core.band.cell, core.power
    p, n = cell.pads["p"], cell.pads["n"]
    assert p[2] < core.band.xc < n[0]
    assert p[1] == n[1] and p[3] == n[3]
    assert p[0] + n[2] == pytest.approx(2 * core.band.xc, abs=0.011)
    # the drain steps up from its collector to the pad over no more than the n riser's via and its clearances
    assert p[1] - power.y_collector[1] < 2.5 + cell.riser + 2.0 + 0.011


def test_nothing_outside_the_power_block_width(drawn):
    _, _, core, _, _ = drawn
    box = core.canvas.top.dbbox()
    chains = max(chain.x1 for chain in core.chains.values()) - min(chain.x0 for chain in core.chains.values())
    # the ring's pSD reaches a little beyond the block's edges
    assert box.width() <= max(core.power.x1 - core.power.x0, chains) + 2 * PSD_OVER + 1e-6


def test_hold_current_returns_in_the_gaps(drawn):
    _, _, core, _, _ = drawn
    counts, per_plate = core.hold
    straps = core.power.straps
    assert straps[0] == straps[1] == pytest.approx((counts[0] + counts[1]) * per_plate)
    assert straps[3] == straps[4] == pytest.approx((counts[2] + counts[3]) * per_plate)
    assert all(box is not None for box in core.power.strap_boxes)


# plan of the plates and the legs' currents
@pytest.mark.parametrize("plates, counts", [
    (1, [1, 0, 1, 0]),
    (2, [1, 1, 1, 1]),
    (3, [2, 1, 2, 1]),
    (16, [8, 8, 8, 8]),
    (23, [12, 11, 12, 11]),
])
def test_hold_plan_shares_the_plates(plates, counts):
    design = load_design(DESIGNS["committed"])
    design["hold"]["plates"] = plates
    found, per_plate = hold_plan(design, {"cascode_gate_rms_ma": 60.0})
    assert found == counts
    assert per_plate == pytest.approx(60.0 / plates)


@pytest.mark.parametrize("plates", [0, -1, 2.0, "4"])
def test_hold_plan_refuses_a_bad_count(plates):
    design = load_design(DESIGNS["committed"])
    design["hold"]["plates"] = plates
    with pytest.raises(ArnicaError, match="hold.plates"):
        hold_plan(design, {"cascode_gate_rms_ma": 60.0})


@pytest.mark.parametrize("vcas, peak", [(2.5, 2.835), (4.0, 2.835), (2.5, 4.0)])
def test_leg_current_from_the_largest_voltage(vcas, peak):
    design = load_design(DESIGNS["committed"])
    design["estimates"]["peak_factor"] = peak
    given = spec()
    given["supply"]["vcas_v"] = vcas
    largest = max(peak * given["supply"]["vdd_max_v"], vcas)
    found = leg_loads(design, given)
    for name in ("rd", "rc", "rs"):
        assert found[name] == pytest.approx(largest / design["bias"][name]["r_ohm"] * 1000)


def test_odd_bends_and_a_single_plate(tmp_path):
    design = load_design(DESIGNS["small"])
    design["hold"]["plates"] = 1
    design["bias"]["rs"]["b"] = 3
    core, gds, record = draw(design, tmp_path)
    assert checks.check_currents(gds, record) == []
    assert checks.ring_report(gds)["findings"] == []
    assert region(gds, "MIM").count() == 2


@pytest.mark.parametrize("margin, fits", [(-0.1, True), (0.1, False)])
def test_plates_too_wide_for_half_the_block(tmp_path, margin, fits):
    # two plates and the space between a p and an n group's TopMetal2 just fit, or just do not, over half the block
    design = load_design(DESIGNS["small"])
    core, _, _ = draw(design, tmp_path / "probe")
    low, high = core.power.x0 + 0.6, core.band.xc - 1.5
    side = round(((high - low) - 2 * 2.6) / 2 + margin, 2)
    wider = copy.deepcopy(design)
    wider["hold"]["w_um"] = wider["hold"]["l_um"] = side
    if fits:
        _, gds, record = draw(wider, tmp_path / "fits")
        assert checks.check_currents(gds, record) == []
    else:
        with pytest.raises(ArnicaError, match="too wide for the power block"):
            draw(wider, tmp_path / "wide")
