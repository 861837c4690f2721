import copy
import time
from pathlib import Path

import klayout.db as db
import pytest

from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.layout import checks, kit
from arnica.layout.build import SPINE_CLEAR
from arnica.layout.currents import hold_plan, leg_loads
from arnica.layout.draw import Canvas
from arnica.layout.lef import PORTS
from arnica.layout.rings import PSD_OVER
from arnica.layout.router import stack_width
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
    assert report["groups"] == {"NMOS": 40, "PMOS": 16}


def test_currents(drawn):
    _, _, _, gds, record = drawn
    assert checks.check_currents(gds, record) == []


# the floor plan
def test_every_plate_and_shunt_drawn(drawn):
    _, design, core, gds, _ = drawn
    plates, driver_plates = design["hold"]["plates"], design["driver_hold"]["plates"]
    shunts = 2 if design["shunt"]["w_um"] > 0 else 0
    driver_shunts = 2 if design["driver_shunt"]["w_um"] > 0 else 0
    assert region(gds, "MIM").count() == 2 * plates + shunts + 2 * driver_plates + driver_shunts
    nets = [net for net, _, _ in core.band.plates]
    assert nets.count("cg_p") == plates and nets.count("cg_n") == plates
    nets = [net for net, _, _ in core.driver.band.plates]
    assert nets.count("dcg_p") == driver_plates and nets.count("dcg_n") == driver_plates
    assert [half for half, _ in core.driver.band.shunts] == (["p", "n"] if driver_shunts else [])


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


@pytest.mark.parametrize("stage", ["power", "driver"])
def test_pads_on_the_axis_in_their_lanes(drawn, stage):
    _, _, core, _, _ = drawn
    stage = core if stage == "power" else core.driver
    band, power = stage.band, stage.power
    p, n = band.pads["p"], band.pads["n"]
    for pad in (p, n):
        assert pad[0] + pad[2] == pytest.approx(2 * stage.xc, abs=0.011)
    # the n lane lies next to the cascode row, the p lane above it
    assert n[3] < p[1]
    assert band.y_lanes["n"][0] - power.y1 < 6.0
    for half, pad in band.pads.items():
        y1, y2 = band.y_lanes[half]
        assert y1 < pad[1] and pad[3] < y2


@pytest.mark.parametrize("stage", ["power", "driver"])
def test_lanes_reach_both_mirror_gaps_alike(drawn, stage):
    _, _, core, _, _ = drawn
    core = core if stage == "power" else core.driver
    band = core.band
    gl, gr = core.gaps
    assert gl + gr == pytest.approx(2 * core.xc, abs=0.011)
    # each lane runs from one mirror gap to the other
    for half in ("p", "n"):
        lane = band.lanes[half][0]
        assert lane[0] + lane[2] == pytest.approx(2 * core.xc, abs=0.011)
        assert lane[3] - lane[1] == pytest.approx(band.heights[half])
    # the n lane is lower by as much as the p descent past its end adds, in squares of sheet
    length = abs(core.xc - gl)
    descent = band.lanes["p"][0][1] - band.y_local
    p_route = length / band.heights["p"] + descent / (band.lanes["p"][1][2] - band.lanes["p"][1][0])
    n_route = length / band.heights["n"]
    assert p_route == pytest.approx(n_route, rel=0.02)
    assert band.heights["n"] < band.heights["p"]
    # the n neck on the inner side of a gap is the p descent's mirror image about the gap
    n_neck, p_descent = band.lanes["n"][1], band.lanes["p"][1]
    assert n_neck[0] - gl == pytest.approx(gl - p_descent[2], abs=0.011)
    # unless the n necks of the two gaps meet at the axis
    if n_neck[2] < core.xc - 1e-6:
        assert n_neck[2] - n_neck[0] == pytest.approx(p_descent[2] - p_descent[0], abs=0.011)


def test_pins_on_the_axis(drawn):
    _, _, core, _, _ = drawn
    # the axis of the finished cell, which the vcas spine on the left puts off the middle of its box
    middle = core.axis
    pins = {name: (x1 + x2) / 2 for name, _, (x1, _, x2, _) in core.canvas.pins}
    assert sorted(pins) == sorted(PORTS)
    for name in ("vss", "vdrv", "vddl", "vddl_drv", "drv_hold", "pwr_p", "pwr_n", "drv_p", "drv_n"):
        assert pins[name] == pytest.approx(middle, abs=0.02), name
    # vcas ends on the axis, and the inputs mirror about it
    vcas = next(box for name, _, box in core.canvas.pins if name == "vcas")
    assert vcas[2] == pytest.approx(middle, abs=0.02)
    assert pins["in_p"] + pins["in_n"] == pytest.approx(2 * middle, abs=0.02)


@pytest.mark.parametrize("stage", ["power", "driver"])
def test_gate_routes_of_the_halves_alike(drawn, stage):
    _, _, core, _, _ = drawn
    core = core if stage == "power" else core.driver
    power = core.power
    # each half's switch gates leave one from each mirror gap, p on the outer side
    for half in ("p", "n"):
        xs = sorted(x for h, x, _, _ in power.escapes if h == half)
        assert len(xs) == 2
        assert xs[0] + xs[1] == pytest.approx(2 * core.xc, abs=0.011)
    gl = core.gaps[0]
    p = min(x for h, x, _, _ in power.escapes if h == "p")
    n = min(x for h, x, _, _ in power.escapes if h == "n")
    assert p < gl < n and gl - p == pytest.approx(n - gl, abs=0.011)
    # the chains mirror about the axis
    chain_p, chain_n = core.chains["p"], core.chains["n"]
    assert chain_p.x0 + chain_n.x1 == pytest.approx(2 * core.xc, abs=0.011)
    assert chain_p.out_x + chain_n.out_x == pytest.approx(2 * core.xc, abs=0.011)


@pytest.mark.parametrize("stage", ["power", "driver"])
def test_ground_sheets_mirror_about_their_gaps(drawn, stage):
    _, _, core, _, _ = drawn
    core = core if stage == "power" else core.driver
    for g, sheet in zip(core.gaps, core.vss_sheets):
        assert sheet[0] + sheet[2] == pytest.approx(2 * g, abs=0.011)
        # under 30 um tall, so that it needs no slits
        assert sheet[3] - sheet[1] <= 30.0


@pytest.mark.parametrize("metal", ["Metal5", "TopMetal1", "TopMetal2"])
def test_no_metal_too_wide_without_slits(drawn, metal):
    # Slt.c: the metal, less MIM for Metal5 and TopMetal1, holds no square wider than 30 um
    _, _, _, gds, _ = drawn
    found = region(gds, metal)
    if metal != "TopMetal2":
        found -= region(gds, "MIM")
    assert found.sized(-15000).sized(15000).is_empty()


def test_nothing_outside_the_widest_part_but_the_vcas_spine(drawn):
    _, _, core, _, _ = drawn
    box = core.canvas.top.dbbox()
    # each stage's parts in its own frame; the driver is drawn about its own axis
    spans = []
    for stage in (core, core.driver):
        shift = core.origin[0] + (stage.dx if stage is core.driver else 0.0)
        spans += [(stage.power.x0 + shift, stage.power.x1 + shift)]
        spans += [(chain.x0 + shift, chain.x1 + shift) for chain in stage.chains.values()]
    left = min(a for a, _ in spans) - PSD_OVER
    right = max(b for _, b in spans) + PSD_OVER
    driver = core.driver.band
    left = min(left, driver.sheet_x[0] + core.driver.dx + core.origin[0])
    right = max(right, driver.sheet_x[1] + core.driver.dx + core.origin[0])
    # the spine and its clearance lie left of everything else
    spine = SPINE_CLEAR + stack_width(2 * core.driver.legs_ma["rc"], ["Metal4"]) / 2 + 0.01
    assert box.left >= left - spine - 1e-6
    assert box.right <= right + 1e-6


@pytest.mark.parametrize("stage", ["power", "driver"])
def test_hold_current_returns_in_the_mirror_gaps(drawn, stage):
    _, _, core, _, _ = drawn
    core = core if stage == "power" else core.driver
    need = stack_width(core.plates_ma / 2, ["Metal2", "Metal3", "Metal4", "Metal5"])
    assert len(core.band.gap_straps) == 2
    for g, (x1, _, x2, _) in zip(core.gaps, core.band.gap_straps):
        assert x2 - x1 >= need - 1e-6
        assert x1 + x2 == pytest.approx(2 * g, abs=0.011)


def test_driver_plates_mirror_over_its_lanes(drawn):
    _, design, core, _, _ = drawn
    band = core.driver.band
    w = design["driver_hold"]["w_um"]
    # A plate whose width is an odd count of grid steps cannot stand exactly about an axis on the
    # grid: one on the axis is half a step off it, and its image a step from it.
    step = kit.GRID + 1e-6
    for net in ("dcg_p", "dcg_n"):
        placed = {(round(x, 3), round(y, 3)) for n, x, y in band.plates if n == net}
        unmatched = [(x, y) for x, y in placed
                     if not any(abs(2 * band.xc - x - w - u) <= step and v == y for u, v in placed)]
        # the n plates stand about the axis; an odd p plate has no image
        assert len(unmatched) == (design["driver_hold"]["plates"] % 2 if net == "dcg_p" else 0)
        for _, y in placed:
            assert y > band.y_lanes["p"][1]
    # n in the middle, p outside it, with the dividers between
    xs = {net: [x for n, x, _ in band.plates if n == net] for net in ("dcg_p", "dcg_n")}
    inner = max(abs(x + w / 2 - band.xc) for x in xs["dcg_n"]) + w / 2
    outer = min(abs(x + w / 2 - band.xc) for x in xs["dcg_p"]) - w / 2
    assert outer - inner > 2 * max(band.legs.widths.values())


def test_driver_chain_takes_c1_from_the_power_chain(drawn):
    _, _, core, _, _ = drawn
    # each power chain's second column takes c1 from the buffer and passes it on below the chain
    for half, chain in core.chains.items():
        assert [column.gate for column in chain.columns if column.leaves] == ["in", "c1"]
        assert ("c1", half) in core.ends and ("c1", half) in core.driver.ends
    # the driver chain: the NOR's two columns, c1's outermost, then two inverters
    for chain in core.driver.chains.values():
        assert [(column.gate, column.output) for column in chain.columns] == [
            ("c1", "dc1"), ("drv_hold", "dc1"), ("dc1", "dc2"), ("dc2", "dg")]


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
    for stage in ("hold", "driver_hold"):
        design[stage]["plates"] = 1
    for bias in ("bias", "driver_bias"):
        design[bias]["rs"]["b"] = 3
    core, gds, record = draw(design, tmp_path)
    assert checks.check_currents(gds, record) == []
    assert checks.ring_report(gds)["findings"] == []
    shunts = 2 if design["driver_shunt"]["w_um"] > 0 else 0
    assert region(gds, "MIM").count() == 4 + shunts


@pytest.mark.parametrize("margin, fits", [(-0.1, True), (0.1, False)])
def test_plates_too_wide_for_a_group(tmp_path, margin, fits):
    # a plate just fits, or just does not, between the legs' corridor and the far end of a group
    design = load_design(DESIGNS["small"])
    core, _, _ = draw(design, tmp_path / "probe")
    reach = abs(core.power.columns[1].cascode.left - core.gaps[0]) - core.band.legs.corridor
    side = round(reach + margin, 2)
    wider = copy.deepcopy(design)
    wider["hold"]["w_um"] = wider["hold"]["l_um"] = side
    if fits:
        _, gds, record = draw(wider, tmp_path / "fits")
        assert checks.check_currents(gds, record) == []
    else:
        with pytest.raises(ArnicaError, match="too wide for the cascode groups"):
            draw(wider, tmp_path / "wide")


def test_one_drawing_writes_the_same_bytes_each_time(tmp_path):
    # a second apart, so that a time stamp in the file would differ
    written = []
    for index in range(2):
        canvas = Canvas("same_bytes")
        canvas.box("Metal1", 0, 0, 1, 1)
        path = tmp_path / f"drawn_{index}.gds"
        canvas.write(path)
        written.append(path.read_bytes())
        time.sleep(1.1)
    assert written[0] == written[1]
