import argparse
import json
import random
from pathlib import Path

import klayout.db as db
import pytest

from arnica.errors import ArnicaError
from arnica.layout import checks, kit, strips
from arnica.layout.currents import CUT_LIMITS_MA, METAL_LIMITS, metal_capacity, width_for
from arnica.spec import load_spec

ROOT = Path(__file__).parents[1]

def write_gds(path, shapes, cell="pa_core"):
    """A flat cell of plain rectangles, given as (layer, (x1, y1, x2, y2)) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell)
    for layer, box in shapes:
        top.shapes(layout.layer(*kit.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def write_record(path, items, cell="pa_core"):
    path.write_text(json.dumps({"cell": cell, "unit": "um, mA (RMS)", "items": items}))
    return path


# ring geometry
def transistor(x, y, pmos=False):
    """One gate across an active area 2 um by 1 um; p+ when pmos."""
    shapes = [("Activ", (x, y, x + 2.0, y + 1.0)), ("GatPoly", (x + 0.94, y - 0.2, x + 1.07, y + 1.2))]
    if pmos:
        shapes.append(("pSD", (x - 0.1, y - 0.1, x + 2.1, y + 1.1)))
    return shapes


def sides(x1, y1, x2, y2, width, grow=0.0):
    x1, y1, x2, y2 = x1 - grow, y1 - grow, x2 + grow, y2 + grow
    width += 2 * grow
    return {"bottom": (x1, y1, x2, y1 + width), "top": (x1, y2 - width, x2, y2),
            "left": (x1, y1, x1 + width, y2), "right": (x2 - width, y1, x2, y2)}


def ring(x1, y1, x2, y2, kind="p", missing=(), psd=True, cont=True, width=0.5):
    """A guard ring as four Activ sides, each with a row of contacts, less the sides named missing."""
    shapes = []
    for name, box in sides(x1, y1, x2, y2, width).items():
        if name in missing:
            continue
        shapes.append(("Activ", box))
        if cont:
            bx1, by1, bx2, by2 = box
            shapes.append(("Cont", (bx1 + 0.17, by1 + 0.17, bx1 + 0.33, by1 + 0.33)))
        if kind == "p" and psd:
            shapes.append(("pSD", sides(x1, y1, x2, y2, width, 0.03)[name]))
    if kind == "n":
        shapes.append(("NWell", (x1 - 0.31, y1 - 0.31, x2 + 0.31, y2 + 0.31)))
    return shapes


def ringed_nmos(x, **options):
    return transistor(x + 2.0, 2.0) + ring(x, 0.0, x + 6.0, 5.0, **options)


def test_nmos_in_p_ring_passes(tmp_path):
    gds = write_gds(tmp_path / "a.gds", ringed_nmos(0.0))
    report = checks.ring_report(gds)
    assert report["findings"] == []
    assert report["groups"] == {"NMOS": 1, "PMOS": 0}
    assert report["rings"] == {"p+": 1, "n+": 0}


@pytest.mark.parametrize("options, extra, text", [
    ({"missing": ("top",)}, [], "no closed Activ ring"),
    ({"missing": ("left",)}, [], "no closed Activ ring"),
    ({"psd": False}, [], "not wholly covered by pSD"),
    ({"cont": False}, [], "carries no Cont"),
    ({}, [("NWell", (-0.5, 4.3, 6.5, 6.0))], "reaches into NWell"),
])
def test_nmos_with_faulty_ring_fails(tmp_path, options, extra, text):
    shapes = ringed_nmos(0.0, **options) + extra
    findings = checks.check_guard_rings(write_gds(tmp_path / "a.gds", shapes))
    assert len(findings) == 1
    assert findings[0].startswith("NMOS group of 1 gates at x 2.940..3.070")
    assert text in findings[0]


def test_pmos_in_n_ring_passes(tmp_path):
    shapes = transistor(2.0, 2.0, pmos=True) + ring(0.0, 0.0, 6.0, 5.0, kind="n")
    report = checks.ring_report(write_gds(tmp_path / "a.gds", shapes))
    assert report["findings"] == []
    assert report["groups"] == {"NMOS": 0, "PMOS": 1}
    assert report["rings"] == {"p+": 0, "n+": 1}


def test_pmos_without_ring_fails(tmp_path):
    shapes = transistor(2.0, 2.0, pmos=True) + [("NWell", (0.0, 0.0, 6.0, 5.0))]
    findings = checks.check_guard_rings(write_gds(tmp_path / "a.gds", shapes))
    assert len(findings) == 1
    assert findings[0].startswith("PMOS group of 1 gates")
    assert "not inside an n+ ring" in findings[0]


def test_pmos_ring_under_psd_fails(tmp_path):
    shapes = transistor(2.0, 2.0, pmos=True) + ring(0.0, 0.0, 6.0, 5.0, kind="n")
    shapes.append(("pSD", (0.0, 0.0, 6.0, 0.5)))
    findings = checks.check_guard_rings(write_gds(tmp_path / "a.gds", shapes))
    assert len(findings) == 1 and "partly covered by pSD" in findings[0]


def test_gates_closer_than_reach_form_one_group(tmp_path):
    near = transistor(2.0, 2.0) + transistor(2.0 + 2.4, 2.0)
    far = transistor(2.0, 2.0) + transistor(2.0 + 2.8, 2.0)
    assert checks.ring_report(write_gds(tmp_path / "near.gds", near))["groups"]["NMOS"] == 1
    assert checks.ring_report(write_gds(tmp_path / "far.gds", far))["groups"]["NMOS"] == 2


def test_rppd_is_not_a_device(tmp_path):
    shapes = ringed_nmos(0.0) + [("GatPoly", (10.0, 0.0, 10.5, 20.0)), ("pSD", (9.8, -0.2, 10.7, 20.2))]
    report = checks.ring_report(write_gds(tmp_path / "a.gds", shapes))
    assert report["findings"] == [] and report["groups"]["NMOS"] == 1


@pytest.mark.parametrize("bad_side", ["left", "right"])
def test_two_groups_report_only_the_bad_one(tmp_path, bad_side):
    good, bad = (10.0, 0.0) if bad_side == "left" else (0.0, 10.0)
    shapes = ringed_nmos(good) + transistor(bad + 2.0, 2.0)
    findings = checks.check_guard_rings(write_gds(tmp_path / "a.gds", shapes))
    assert len(findings) == 1
    gate = bad + 2.94
    assert f"at x {gate:.3f}..{gate + 0.13:.3f}" in findings[0]


def garbage(path, header=b""):
    generator = random.Random(7)
    path.write_bytes(header + bytes(generator.randrange(256) for _ in range(2000)))
    return path


@pytest.mark.parametrize("check", ["rings", "currents"])
@pytest.mark.parametrize("fault", ["missing", "random", "random_after_header", "truncated", "no_cell", "other_cell"])
def test_unreadable_gds_fails(tmp_path, check, fault):
    path = tmp_path / "a.gds"
    if fault == "random":
        garbage(path)
    elif fault == "random_after_header":
        garbage(path, checks.GDS_HEADER)
    elif fault == "truncated":
        data = write_gds(tmp_path / "whole.gds", ringed_nmos(0.0)).read_bytes()
        path.write_bytes(data[:len(data) // 2])
    elif fault == "no_cell":
        write_gds(path, ringed_nmos(0.0), cell="other")
    elif fault == "other_cell":
        write_gds(path, ringed_nmos(0.0))
    record = write_record(tmp_path / "a.json", [wire("Metal2", (0.0, 0.0, 5.0, 0.5), "x", 0.5)])
    cell = "core" if fault == "other_cell" else "pa_core"
    with pytest.raises(ArnicaError):
        if check == "rings":
            checks.check_guard_rings(path, cell)
        else:
            checks.check_currents(path, record, cell)


def test_cell_without_gates_fails(tmp_path):
    gds = write_gds(tmp_path / "a.gds", ring(0.0, 0.0, 6.0, 5.0))
    with pytest.raises(ArnicaError, match="no transistor gate"):
        checks.check_guard_rings(gds)


# current geometry
def wire(metals, box, direction, current, net="a"):
    metals = [metals] if isinstance(metals, str) else list(metals)
    return {"kind": "wire", "net": net, "metals": metals, "box": list(box), "direction": direction, "current_ma": current}


def line(direction, width, length=5.0, y=0.0):
    """Box of a line of this width starting at the origin (moved up by y) and running along direction."""
    if direction == "x":
        return (0.0, y, length, y + width)
    return (y, 0.0, y + width, length)


def current_findings(tmp_path, shapes, items):
    gds = write_gds(tmp_path / "a.gds", shapes)
    record = write_record(tmp_path / "a.json", items)
    return checks.check_currents(gds, record)


@pytest.mark.parametrize("direction", ["x", "y"])
def test_wide_metal2_just_wide_enough(tmp_path, direction):
    current = 1.4
    width = width_for(current, "Metal2")
    assert width == pytest.approx(0.70) and width > METAL_LIMITS["Metal2"]["break"]
    box = line(direction, width)
    assert current_findings(tmp_path, [("Metal2", box)], [wire("Metal2", box, direction, current)]) == []

    narrow = line(direction, width - 0.01)
    findings = current_findings(tmp_path, [("Metal2", narrow)], [wire("Metal2", narrow, direction, current)])
    assert len(findings) == 1
    assert "needs 1.4 mA, holds 1.38 mA" in findings[0]


@pytest.mark.parametrize("width, current, passes", [
    (0.30, 0.6, True),      # at the break width, at the fixed limit
    (0.30, 0.601, False),   # just past the fixed limit
    (0.20, 0.6, True),      # the minimum width carries the fixed limit
    (0.19, 0.1, False),     # just under the minimum width carries nothing
])
def test_narrow_metal2_against_fixed_limit(tmp_path, width, current, passes):
    box = line("x", width)
    findings = current_findings(tmp_path, [("Metal2", box)], [wire("Metal2", box, "x", current)])
    assert (findings == []) == passes


def test_stack_passes_only_on_both_metals(tmp_path):
    box = line("y", 0.5)
    current = 2 * metal_capacity("Metal2", 0.5)
    both = [("Metal2", box), ("Metal3", box)]
    assert current_findings(tmp_path, both, [wire(["Metal2", "Metal3"], box, "y", current)]) == []

    # one metal missing from the layout, then one missing from the record
    findings = current_findings(tmp_path, [("Metal2", box)], [wire(["Metal2", "Metal3"], box, "y", current)])
    assert len(findings) == 1 and "holds 1 mA" in findings[0]
    assert len(current_findings(tmp_path, both, [wire("Metal2", box, "y", current)])) == 1


def test_neck_inside_the_box_sets_the_capacity(tmp_path):
    box = line("x", 0.70, length=6.0)
    shapes = [("Metal2", (0.0, 0.0, 2.5, 0.70)), ("Metal2", (2.5, 0.0, 3.5, 0.69)), ("Metal2", (3.5, 0.0, 6.0, 0.70))]
    findings = current_findings(tmp_path, shapes, [wire("Metal2", box, "x", 1.4)])
    assert len(findings) == 1 and "holds 1.38 mA" in findings[0]


def test_metal_outside_the_box_does_not_count(tmp_path):
    box = line("x", 0.69)
    shapes = [("Metal2", (0.0, -1.0, 5.0, 1.0))]
    findings = current_findings(tmp_path, shapes, [wire("Metal2", box, "x", 1.4)])
    assert len(findings) == 1 and "holds 1.38 mA" in findings[0]


def via_array(x, y, columns, rows, cut="Via2", size=0.19, pitch=0.48):
    return [(cut, (x + i * pitch, y + j * pitch, x + i * pitch + size, y + j * pitch + size))
            for i in range(columns) for j in range(rows)]


def cut_item(box, current, cut="Via2", net="a"):
    return {"kind": "cut", "net": net, "cut": cut, "box": list(box), "current_ma": current}


def test_cut_array_exactly_enough_and_one_fewer(tmp_path):
    current = 9 * CUT_LIMITS_MA["Via2"]
    box = (0.0, 0.0, 1.4, 1.4)
    cuts = via_array(0.05, 0.05, 3, 3)
    # a cut beside the box must not count
    outside = via_array(1.6, 0.05, 1, 1)
    assert current_findings(tmp_path, cuts + outside, [cut_item(box, current)]) == []
    findings = current_findings(tmp_path, cuts[:-1] + outside, [cut_item(box, current)])
    assert len(findings) == 1 and "holds 3.2 mA (8 cuts of 0.4 mA)" in findings[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_unequal_wires_report_the_failing_one(tmp_path, order):
    good, bad = line("x", 0.70, y=0.0), line("x", 0.69, y=3.0)
    items = [wire("Metal2", good, "x", 1.4, net="good"), wire("Metal2", bad, "x", 1.4, net="bad")]
    items = [items[k] for k in order]
    findings = current_findings(tmp_path, [("Metal2", good), ("Metal2", bad)], items)
    assert len(findings) == 1 and findings[0].startswith("bad: wire on Metal2 at [0.000, 3.000, 5.000, 3.690]")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_least_margin_names_its_net(tmp_path, order):
    thin, thick = line("x", 0.80, y=0.0), line("x", 1.00, y=3.0)
    items = [wire("Metal2", thin, "x", 1.4, net="thin"), wire("Metal2", thick, "x", 1.4, net="thick")]
    items = [items[k] for k in order]
    gds = write_gds(tmp_path / "a.gds", [("Metal2", thin), ("Metal2", thick)])
    report = checks.current_report(gds, write_record(tmp_path / "a.json", items))
    assert report["findings"] == []
    assert report["least"]["net"] == "thin" and report["least"]["found"] == pytest.approx(1.6)


@pytest.mark.parametrize("fault, text", [
    ("missing", "no such record"),
    ("random", "unreadable record"),
    ("truncated", "unreadable record"),
    ("list", "no list of items"),
    ("empty", "no items"),
    ("unknown_metal", "unknown metal 'Metal9'"),
    ("unknown_cut", "unknown cut 'Via9'"),
    ("unknown_kind", "kind must be"),
    ("bad_direction", "direction must be"),
    ("flat_box", "has no area"),
    ("short_box", "four numbers"),
    ("no_current", "current_ma"),
    ("other_cell", "record of cell 'core'"),
])
def test_bad_record_fails(tmp_path, fault, text):
    box = line("x", 0.7)
    gds = write_gds(tmp_path / "a.gds", [("Metal2", box)])
    good = wire("Metal2", box, "x", 1.0)
    path = tmp_path / "a.json"
    if fault == "random":
        garbage(path)
    elif fault == "truncated":
        write_record(path, [good])
        path.write_text(path.read_text()[:40])
    elif fault == "list":
        path.write_text(json.dumps([good]))
    elif fault == "other_cell":
        write_record(path, [good], cell="core")
    elif fault != "missing":
        item = dict(good)
        changes = {
            "empty": None,
            "unknown_metal": {"metals": ["Metal2", "Metal9"]},
            "unknown_cut": {"kind": "cut", "cut": "Via9"},
            "unknown_kind": {"kind": "via"},
            "bad_direction": {"direction": "z"},
            "flat_box": {"box": [0.0, 0.0, 5.0, 0.0]},
            "short_box": {"box": [0.0, 0.0, 5.0]},
            "no_current": {"current_ma": "1 mA"},
        }[fault]
        write_record(path, [] if changes is None else [{**item, **changes}])
    with pytest.raises(ArnicaError, match=text):
        checks.check_currents(gds, path)


def test_record_box_corners_in_either_order(tmp_path):
    box = line("y", 0.70)
    flipped = (box[0], box[3], box[2], box[1])
    assert current_findings(tmp_path, [("Metal2", box)], [wire("Metal2", flipped, "y", 1.4)]) == []


# command line
def cli(tmp_path, shapes, items, record_option=True):
    gds = write_gds(tmp_path / "core.gds", shapes)
    record = write_record(tmp_path / "core.currents.json", items)
    parser = argparse.ArgumentParser(prog="python -m arnica check-layout")
    checks.add_arguments(parser)
    argv = [str(gds)] + (["--record", str(record)] if record_option else [])
    return checks.run(parser.parse_args(argv))


def test_cli_passes_and_summarises(tmp_path, capsys):
    box = line("x", 0.70, y=10.0)
    assert cli(tmp_path, ringed_nmos(0.0) + [("Metal2", box)], [wire("Metal2", box, "x", 1.4, net="vss")],
               record_option=False) == 0
    out = capsys.readouterr().out
    assert "1 NMOS and 0 PMOS device groups, 1 p+ and 0 n+ closed contacted rings" in out
    assert "1 wires and 0 cut arrays checked" in out
    assert "smallest margin: vss, +0.000 mA on a need of 1.4 mA (+0.0 %)" in out
    assert out.strip().endswith("no findings")


def test_cli_lists_findings_and_returns_1(tmp_path, capsys):
    box = line("x", 0.69, y=10.0)
    shapes = transistor(2.0, 2.0) + [("Metal2", box)]
    assert cli(tmp_path, shapes, [wire("Metal2", box, "x", 1.4, net="vss")]) == 1
    out = capsys.readouterr().out
    assert "NMOS group of 1 gates" in out and "vss: wire on Metal2" in out
    assert out.strip().endswith("2 findings")


# the real core, drawn from the committed design file
@pytest.fixture(scope="module")
def core(tmp_path_factory):
    from arnica.design import load_design
    from arnica.layout.build import build_layout

    folder = tmp_path_factory.mktemp("core")
    gds, record = folder / "pa_core.gds", folder / "pa_core.currents.json"
    design = load_design(ROOT / "designs" / "sg13g2_1g9.toml")
    build_layout(design, load_spec(ROOT / "specs" / "sg13g2_1g9.toml"), str(gds), str(record))
    return gds, record


def test_real_core_guard_rings(core):
    gds, _ = core
    report = checks.ring_report(gds)
    assert report["findings"] == []
    assert report["groups"] == {"NMOS": 40, "PMOS": 16}


def test_real_core_currents(core):
    gds, record = core
    assert checks.check_currents(gds, record) == []


def test_generator_refuses_strips_too_narrow_for_their_current():
    from arnica.design import load_design
    from arnica.layout.build import build_layout

    design = load_design(ROOT / "designs" / "sg13g2_1g9.toml")
    spec = load_spec(ROOT / "specs" / "sg13g2_1g9.toml")
    last = design["chain"][-1]
    # one finger fewer in the last stage's NMOS than the fewest whose strips fit, each finger still within
    # the gate's time constant
    load = strips.stage_loads(design, spec)[-1]
    last["ng_n"] = next(ng for ng in range(1, 1000) if strips.chain_strips_fit(load, ng, 0.13)) - 1
    last["wn_um"] = round(last["wn_um"] / last["ng_n"] / 0.01) * 0.01 * last["ng_n"]
    with pytest.raises(ArnicaError, match=r"chain\[4\]\.ng_n: \d+ fingers put .* use more fingers"):
        build_layout(design, spec, "/nonexistent/never.gds")
