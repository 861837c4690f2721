import os
import re
import shutil
import subprocess
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import klayout.db as db
import pytest

from arnica.design import load_design
from arnica.errors import ArnicaError
from arnica.layout import checks, kit
from arnica.layout.power import WIDE_SPACE
from arnica.spec import load_spec

ROOT = Path(__file__).parents[1]
CASES = ROOT / "tests" / "cases" / "layout"
COMMITTED = ROOT / "designs" / "sg13g2_1g9.toml"

# the designs at the edges of the search (tests/cases/layout/edges.py) and those of the two faults
# that change the design file
EDGES = ["switch_narrowest", "switch_widest", "cascode_narrowest", "cascode_widest", "shunt_largest",
         "chain_widest", "fingers_even", "fingers_1u", "driver_narrowest", "driver_widest", "driver_cascode_narrowest",
         "driver_cascode_widest", "driver_shunt_largest", "driver_shunt_none", "driver_chain_widest",
         "load_ratio_lowest"]
PATCHED = {"halved_switch": "tests/faults/halved_switch.patch", "swapped_divider": "tests/faults/swapped_divider.patch"}
REFUSED = {
    "switch_narrowest": ("switch: .* in each strip needs", "listed miss: the 5 um switch fingers that the tool chooses "
                         "cannot carry the drain current of a 300 um switch within the finger pitch"),
    "cascode_narrowest": ("driver: .* in each strip needs", "listed miss: the 5 um fingers of the committed 40 um "
                          "driver cannot carry the model's driver drain current under a 600 um cascode within the "
                          "finger pitch"),
    "cascode_widest": ("switch: .* in each strip needs", "listed miss: the 5 um fingers of the committed 1080 um "
                       "switch cannot carry the model's drain current under the widest cascode within the finger "
                       "pitch"),
    "fingers_1u": ("driver: .* in each strip needs", "listed miss: the 5 um fingers of the committed 40 um driver "
                   "cannot carry the model's driver drain current under a 600 um switch within the finger pitch"),
}
# the inner nets of each stage, labelled in the top cell on their metals
LABELS = {"Metal5": ("x", "dx"), "Metal3": ("g", "dg"), "Metal4": ("cg", "dcg")}


def design_file(name, folder):
    if name in PATCHED:
        path = folder / "design.toml"
        shutil.copy(COMMITTED, path)
        patch = (ROOT / PATCHED[name]).read_text()
        subprocess.run(["patch", "-s", str(path)], input=patch, text=True, check=True)
        return path
    return CASES / f"{name}.toml"


def group_extent(group):
    """Leftmost and rightmost edge of a device group's gate bus and strips on every metal."""
    widest = max(group.widths.values())
    centres = group.sources + group.drains
    return (min(group.gate_bus[0], group.strips[0][0], min(centres) - widest / 2),
            max(group.gate_bus[2], group.strips[-1][1], max(centres) + widest / 2))


def draw(name, folder):
    """Draw one design in a worker process and return what the tests read of it."""
    from arnica.layout.build import build_layout

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    design = load_design(design_file(name, folder))
    spec = load_spec(ROOT / "specs" / "sg13g2_1g9.toml")
    gds, record = folder / "pa_core.gds", folder / "pa_core.currents.json"
    try:
        core = build_layout(design, spec, str(gds), str(record))
    except ArnicaError as error:
        return {"refused": str(error)}
    # each stage in its own frame, where its straps and groups were drawn
    rows = []
    for stage in (core, core.driver):
        extents = []
        for column in stage.power.columns:
            if column.half == "dummy":
                continue
            extents += [group_extent(column.switch), group_extent(column.cascode),
                        (column.x_bus[0], column.x_bus[2])]
        straps = [(box[0], box[2]) for box in stage.gap_straps] + [(box[0], box[2]) for box in stage.band.gap_straps]
        rows.append({"extents": extents, "straps": straps})
    plates = 2 * (design["hold"]["plates"] + design["driver_hold"]["plates"])
    shunts = 2 if design["driver_shunt"]["w_um"] > 0 else 0
    return {"refused": "", "gds": str(gds), "record": str(record), "mim": plates + shunts, "rows": rows,
            "rings": checks.ring_report(gds), "currents": checks.check_currents(gds, record)}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    names = EDGES + list(PATCHED)
    folder = tmp_path_factory.mktemp("designs")
    with ProcessPoolExecutor(max_workers=min(len(names), os.cpu_count() or 1)) as pool:
        results = pool.map(draw, names, [folder / name for name in names])
        return dict(zip(names, results))


def drawable():
    return [name for name in EDGES + list(PATCHED) if name not in REFUSED]


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=reason))
                                  for name, (_, reason) in REFUSED.items()])
def test_refused_designs_draw(drawn, name):
    assert not drawn[name]["refused"], drawn[name]["refused"]


@pytest.mark.parametrize("name", list(REFUSED))
def test_refusal_names_its_cause(drawn, name):
    assert re.search(REFUSED[name][0], drawn[name]["refused"])


@pytest.mark.parametrize("name", drawable())
def test_draws(drawn, name):
    assert drawn[name]["refused"] == ""


@pytest.mark.parametrize("name", drawable())
def test_guard_rings(drawn, name):
    report = drawn[name]["rings"]
    assert report["findings"] == []
    assert report["groups"] == {"NMOS": 40, "PMOS": 16}


# the current checks that a drawn design still fails, each with its reason
CURRENT_MISSES = {
    "driver_cascode_narrowest": "new miss: under a 160 um driver cascode three vss TopVia2 arrays of 2.24 um "
                                "over the driver's switch ground plates (Stage._ground) get no cut",
}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason=CURRENT_MISSES[name]))
                                  if name in CURRENT_MISSES else name for name in drawable()])
def test_currents(drawn, name):
    assert drawn[name]["currents"] == []


@pytest.mark.parametrize("name", drawable())
def test_ground_straps_clear_the_groups(drawn, name):
    # each mirror gap's ground strap keeps the wide-line space from every group and node bus beside it
    for row in drawn[name]["rows"]:
        assert len(row["straps"]) == 4
        for x1, x2 in row["straps"]:
            for left, right in row["extents"]:
                gap = max(left - x2, x1 - right)
                assert gap >= WIDE_SPACE - 1e-6, (x1, x2, left, right)


@pytest.mark.parametrize("name", drawable())
def test_every_plate_drawn(drawn, name):
    layout = db.Layout()
    layout.read(drawn[name]["gds"])
    mim = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.LAYERS["MIM"]))).merged()
    assert mim.count() == drawn[name]["mim"]


@pytest.mark.parametrize("name", drawable())
def test_inner_nets_labelled_on_their_metal(drawn, name):
    layout = db.Layout()
    layout.read(drawn[name]["gds"])
    top = layout.top_cell()
    for metal, nets in LABELS.items():
        number = kit.LAYERS[metal][0]
        shapes = db.Region(top.begin_shapes_rec(layout.layer(number, 0)))
        for net in nets:
            texts = [text for text in db.Texts(top.begin_shapes_rec(layout.layer(number, 25)))
                     if text.string in (f"xp_{net}", f"xn_{net}")]
            assert sorted({text.string for text in texts}) == [f"xn_{net}", f"xp_{net}"]
            for text in texts:
                assert shapes.interacting(db.Region(text.bbox().enlarged(1, 1))).count() == 1, text


# the check that the optimiser runs before it writes a design file
@pytest.mark.parametrize("per_strip_ma, drawable", [(1.19, True), (1.21, False)])
def test_switch_strips_just_inside_and_past_the_pitch(per_strip_ma, drawable):
    from arnica.layout.build import check_drawable

    # 75 drain strips in each of a half's two switch groups, twice the DC current as RMS, 1.2 V
    design = load_design(COMMITTED)
    groups, strips = 2, design["switch"]["ng"] // 4
    design["estimates"]["taps_mw"] = per_strip_ma * strips * groups * 1.2
    spec = load_spec(ROOT / "specs" / "sg13g2_1g9.toml")
    if drawable:
        check_drawable(design, spec)
    else:
        with pytest.raises(ArnicaError, match="switch: 1.21 mA in each strip"):
            check_drawable(design, spec)


@pytest.mark.parametrize("per_strip_ma, drawable", [(1.19, True), (1.21, False)])
def test_driver_strips_just_inside_and_past_the_pitch(per_strip_ma, drawable):
    from arnica.layout.build import check_drawable

    # the driver's own drain power, when the design file gives it, sets the current in its strips
    design = load_design(COMMITTED)
    groups, strips = 2, design["driver"]["ng"] // 4
    design["estimates"]["driver_taps_mw"] = per_strip_ma * strips * groups * 1.2
    spec = load_spec(ROOT / "specs" / "sg13g2_1g9.toml")
    if drawable:
        check_drawable(design, spec)
    else:
        with pytest.raises(ArnicaError, match="driver: 1.21 mA in each strip"):
            check_drawable(design, spec)


def test_a_shunt_is_refused_before_drawing():
    from arnica.layout.build import check_drawable

    # the search's largest shunt is now below the least MIM, so the committed design takes one
    design = load_design(COMMITTED)
    design["shunt"] = {"w_um": 44.67, "l_um": 44.67, "c_f": 3e-12}
    with pytest.raises(ArnicaError, match="shunt: the layout does not draw a shunt capacitor"):
        check_drawable(design, load_spec(ROOT / "specs" / "sg13g2_1g9.toml"))
