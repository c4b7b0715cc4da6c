import re
import shutil
from collections import Counter

import klayout.db as db
import pytest
from conftest import ROOT, run_build
from slice_checks import (RAILS, build_gds, labels, layout, nm, outline, positions, pytest_generate_tests, t,
                          test_height, test_labels_at_edges_or_rails, test_pin_sides, test_pins_on_template_tracks,
                          test_plain_cell_names, test_rail_labels, test_rails_span_the_height, test_signal_labels_on_tracks,
                          test_single_top_cell, test_width_on_step, top)

from zocal import layout as draw
from zocal import pdk, template
from zocal.checks import nets
from zocal.pcells.mirror import strips

NAME = "zc_bias"
PINS = {"VBIAS": ("VBIAS", {"left", "right"})}
PASS_GROUPS = ["data", "data_N", "clock", "clock_N", "T1", "T1_N", "T2", "T2_N", "T3", "T3_N"]
CDL = ROOT / "cdl/zc_bias.cdl"
PMOS = "pmosHV_w120_l0p6_ng10"
TIE = "ntap1_w1_l12"
EPSILON = 1e-6


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    return build_gds(NAME, tmp_path_factory)


@pytest.fixture(scope="module")
def case():
    return template.case(NAME, required={})


# pins and edges

def test_pin_names(labels):
    assert {name for name, _, _ in labels} == {"VBIAS"} | set(RAILS)


def metal2_on(layout, top, y, width):
    """Merged Metal2 along a track, as um boxes, and whether any via lands on it."""
    metal2 = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("Metal2")))).merged()
    band = db.Region(db.Box(0, nm(layout, y) - 1, nm(layout, width), nm(layout, y) + 1))
    found = metal2.interacting(band)
    vias = db.Region()
    for cut in ("Via1", "Via2"):
        vias += db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer(cut))))
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in found.each()], not vias.interacting(found).is_empty()


@pytest.mark.parametrize("group", PASS_GROUPS)
def test_pass_tracks_unbroken_and_untouched(layout, top, outline, t, group):
    width = outline.width() * layout.dbu
    boxes, touched = metal2_on(layout, top, t.track(group), width)
    y = t.track(group)
    assert boxes == [db.DBox(0, y - t.track_width / 2, width, y + t.track_width / 2)]
    assert not touched


def test_vbias_track_spans_the_slice(layout, top, outline, t):
    width = outline.width() * layout.dbu
    boxes, touched = metal2_on(layout, top, t.track("VBIAS"), width)
    assert [(box.left, box.right) for box in boxes] == [(0, width)]
    assert touched, "nothing inside the slice lands on VBIAS"


def test_edges_entry(t):
    for side in ("left", "right"):
        entry = t.edges[NAME][side]
        assert entry["VBIAS"] == "VBIAS"
        assert all(entry[group] == "pass" for group in ("data", "clock", "T1", "T2", "T3"))


def test_nets_and_guards(gds):
    assert nets.check(gds, NAME, nets.guard_points(gds, NAME)) == []


# devices

def instances(layout, top):
    """(cell name, x, y) of every instance in the hierarchy, in um."""
    found = []
    iterator = db.RecursiveInstanceIterator(layout, top)
    while not iterator.at_end():
        trans = iterator.trans() * iterator.current_inst_element().specific_trans()
        found.append((iterator.inst_cell().name, trans.disp.x * layout.dbu, trans.disp.y * layout.dbu))
        iterator.next()
    return found


def test_devices_from_the_case(layout, top, case):
    counts = Counter(name for name, _, _ in instances(layout, top))
    wanted = Counter(draw.variant_name("npn13G2", {"Nx": value}) for value in case["nx"].values())
    wanted.update(draw.variant_name("rppd", {"w": float(size["w"]), "l": float(size["l"])})
                  for size in case["rppd"].values())
    mirror = case["mirror"]
    wanted[draw.variant_name("pmosHV", {"w": float(mirror["w"]), "l": float(mirror["l"]), "ng": mirror["ng"]})] += 2
    wanted[TIE] += 1
    found = {name: count for name, count in counts.items() if name in wanted}
    assert found == dict(wanted)


def test_devices_placed_as_instances(layout, top):
    for name in ("npn13G2_nx1", "npn13G2_nx6", "npn13G2_nx8", PMOS, TIE):
        cell = layout.cell(name)
        assert cell is not None and not cell.is_empty(), name
        assert cell.cell_index() in top.called_cells(), name


def test_case_lengths_on_grid(case):
    for name, size in case["rppd"].items():
        assert template.on_grid(size["w"]) and template.on_grid(size["l"]), name


def schematic_sizes(text):
    """Sizes of every device in the schematic: Nx of each npn13G2, (w, l) of each rppd, (w, l, ng) of each PMOS."""
    nx, rppd, pmos = {}, {}, {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith(("*", ".")):
            continue
        values = dict(re.findall(r"(\w+)=([\w.]+)", line))
        if "npn13G2" in fields:
            nx[fields[0]] = int(values["Nx"])
        elif "rppd" in fields:
            rppd[fields[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")))
        elif "sg13_hv_pmos" in fields:
            pmos[fields[0]] = (float(values["w"].rstrip("u")), float(values["l"].rstrip("u")), int(values["ng"]))
        else:
            raise AssertionError(f"{CDL}: unread device line {line!r}")
    return nx, rppd, pmos


def test_case_equals_schematic(case):
    nx, rppd, pmos = schematic_sizes(CDL.read_text())
    assert case["nx"] == nx
    assert {name: (size["w"], size["l"]) for name, size in case["rppd"].items()} == rppd
    mirror = case["mirror"]
    assert set(pmos.values()) == {(mirror["w"], mirror["l"], mirror["ng"])} and len(pmos) == 2


def test_schematic_reader_refuses_an_unknown_device():
    with pytest.raises(AssertionError, match="unread device"):
        schematic_sizes("XQ9 A B C D npn13G3 Nx=1\n")


# connections, traced on the drawn layers with the gate poly but not the resistor bodies

@pytest.fixture(scope="module")
def traced(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: l2n.make_layer(layout.layer(*pdk.layer(name)), name) for name in nets.STACK + ["Cont"]}
    poly = l2n.make_layer(layout.layer(*pdk.layer("GatPoly")), "all_poly")
    blocked = l2n.make_layer(layout.layer(*pdk.layer("SalBlock")), "salblock")
    layers["GatPoly"] = poly - blocked
    l2n.register(layers["GatPoly"], "GatPoly")
    order = ["GatPoly", "Cont"] + nets.STACK
    for name in order:
        l2n.connect(layers[name])
    for lower, upper in zip(order, order[1:]):
        l2n.connect(layers[lower], layers[upper])
    l2n.extract_netlist()
    return l2n, layers


def net(traced, metal, x, y):
    l2n, layers = traced
    found = l2n.probe_net(layers[metal], db.DPoint(x, y))
    assert found is not None, f"no {metal} at ({x:g}, {y:g})"
    return found.cluster_id


def direct(layout, top, name):
    """(x, y) of the top cell's own instances of a cell, left to right."""
    index = layout.cell(name).cell_index()
    return sorted((item.dcplx_trans.disp.x, item.dcplx_trans.disp.y) for item in top.each_inst()
                  if item.cell_index == index)


def pins(layout, name):
    """Collector and base Metal1 pins of an npn13G2 cell, in its frame."""
    collector, base = sorted(draw.pin_boxes(layout.cell(name), "Metal1"), key=lambda box: -box.center().y)
    return collector.center(), base.center()


@pytest.fixture(scope="module")
def rails(traced, labels, layout):
    found = {}
    for name in ("VCC", "VEE", "VBIAS"):
        x, y = positions(labels, name)[0]
        found[name] = net(traced, "Metal2", x * layout.dbu, y * layout.dbu)
    return found


@pytest.fixture(scope="module")
def start_up(layout, top, t, traced):
    """Nets of XQSU's collector, base and emitter. It is the one Nx=1 device of the upper row."""
    found = [(x, y) for x, y in direct(layout, top, "npn13G2_nx1") if abs(y - t.row_upper) < EPSILON]
    assert len(found) == 1, found
    x, y = found[0]
    collector, base = pins(layout, "npn13G2_nx1")
    return {"collector": net(traced, "Metal1", x + collector.x, y + collector.y),
            "base": net(traced, "Metal1", x + base.x, y + base.y),
            "emitter": net(traced, "Metal2", x, y)}


def test_start_up_nets_apart(start_up, rails):
    assert len(set(start_up.values())) == 3
    assert not set(start_up.values()) & set(rails.values())


def test_start_up_collector_on_the_mirror_gate(layout, top, traced, start_up):
    device = layout.cell(PMOS)
    (x, y), (other_x, other_y) = direct(layout, top, PMOS)
    drain = strips(device)[1].center()
    finger = device.dbbox_per_layer(layout.layer(*pdk.layer("GatPoly", "pin"))).center()
    assert net(traced, "Metal1", x + drain.x, y + drain.y) == start_up["collector"]
    assert net(traced, "GatPoly", other_x + finger.x, other_y + finger.y) == start_up["collector"]


def test_start_up_base_on_the_diode_stack(layout, top, t, traced, start_up):
    stack = [(x, y) for x, y in direct(layout, top, "npn13G2_nx6") if abs(y - t.row_upper) < EPSILON]
    assert len(stack) == 3
    collector, base = pins(layout, "npn13G2_nx6")
    x, y = stack[0]
    assert net(traced, "Metal1", x + collector.x, y + collector.y) == start_up["base"]
    assert net(traced, "Metal1", x + base.x, y + base.y) == start_up["base"]


def test_start_up_emitter_through_its_resistor(layout, top, case, traced, start_up, rails):
    size = case["rppd"]["XRSE"]
    name = draw.variant_name("rppd", {"w": float(size["w"]), "l": float(size["l"])})
    found = [item for item in top.each_inst() if item.cell_index == layout.cell(name).cell_index()]
    assert len(found) == 1
    heads = [box.transformed(found[0].dcplx_trans).center() for box in draw.pin_boxes(layout.cell(name), "Metal1")]
    assert sorted(net(traced, "Metal1", head.x, head.y) for head in heads) == sorted([start_up["emitter"],
                                                                                       rails["VBIAS"]])


def test_mirror_in_one_well_tied_to_vcc(layout, top, traced, rails):
    well = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("NWell")))).merged()
    assert well.count() == 1
    activ = layout.layer(*pdk.layer("Activ"))
    for name, count in ((PMOS, 2), (TIE, 1)):
        placed = direct(layout, top, name)
        assert len(placed) == count
        box = layout.cell(name).bbox_per_layer(activ)
        for x, y in placed:
            inside = db.Region(box.moved(nm(layout, x), nm(layout, y)))
            assert (inside - well).is_empty(), name
    (x, y), = direct(layout, top, TIE)
    tie = layout.cell(TIE).dbbox_per_layer(layout.layer(*pdk.layer("Metal1"))).center()
    assert net(traced, "Metal1", x + tie.x, y + tie.y) == rails["VCC"]


def test_thick_oxide_covers_the_well(layout, top):
    well = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("NWell")))).merged()
    oxide = db.Region(top.begin_shapes_rec(layout.layer(*pdk.layer("ThickGateOx")))).merged()
    assert (well - oxide).is_empty()


# the LEF

def test_lef_pins_and_size(outline, layout):
    text = (ROOT / "lef/zc_bias.lef").read_text()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text)
    assert (float(size.group(1)), float(size.group(2))) == (outline.width() * layout.dbu, 41.58)
    directions = dict(re.findall(r"PIN (\w+)\s+DIRECTION (\w+)", text))
    assert directions == {"VBIAS": "OUTPUT", "VCC": "INOUT", "VEE": "INOUT"}


# broken cases

@pytest.fixture
def cases(tmp_path):
    folder = tmp_path / "cases"
    folder.mkdir()
    shutil.copy(template.CASES / f"{NAME}.toml", folder)
    return folder


@pytest.mark.parametrize("old, new, problem", [
    ("XRSB1 = { w = 0.5, l = 29.25 }", "XRSB1 = { w = 0.5, l = 29.252 }", "XRSB1 l=29.252 um is off the 5 nm grid"),
    ("XR3 = { w = 0.5, l = 0.72 }", "XR3 = { w = 0.495, l = 0.72 }", "XR3 is 0.495 um wide, under Rppd.a"),
    ("XQ2 = 8", "XQ2 = 11", "XQ2 has Nx=11, outside 1 to 10"),
    ("XQ2 = 8", "XQ2 = 0", "XQ2 has Nx=0, outside 1 to 10"),
    ("ng = 10", "ng = 0", "cannot be drawn"),
    ("w = 120.0", "w = 120.01", "finger width or length is off the 5 nm grid"),
    ("XRSE = { w = 0.5, l = 3.66 }\n", "", "missing key rppd.XRSE.w"),
    ("[mirror]", "[mirrors]", "missing key mirror.w"),
    ("XR1 = { w = 0.5, l = 12.52 }", "XR1 = { w = 0.5, l = 14.03 }", "the resistors under the lower row overlap"),
    ("XRA = { w = 0.5, l = 3.505 }", "XRA = { w = 0.6, l = 3.505 }", "share one line, so one width"),
])
def test_broken_case(tmp_path, cases, old, new, problem):
    path = cases / f"{NAME}.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    result = run_build(NAME, "--out", tmp_path / "gds", "--cases", cases)
    assert result.returncode == 2
    assert problem in result.stderr
    assert not (tmp_path / "gds" / f"{NAME}.gds").exists()


# XR1 at 14.025 um leaves exactly EXTB.b between XRA and XR3, one grid step longer is refused above
@pytest.mark.parametrize("old, new", [
    ("XR3 = { w = 0.5, l = 0.72 }", "XR3 = { w = 0.5, l = 0.725 }"),
    ("XR1 = { w = 0.5, l = 12.52 }", "XR1 = { w = 0.5, l = 14.025 }"),
    ("XQ2 = 8", "XQ2 = 10"),
])
def test_sizes_at_the_limits_build(tmp_path, cases, old, new):
    path = cases / f"{NAME}.toml"
    path.write_text(path.read_text().replace(old, new))
    result = run_build(NAME, "--out", tmp_path / "gds", "--cases", cases)
    assert result.returncode == 0, result.stderr
