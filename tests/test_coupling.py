from pathlib import Path

import klayout.db as db
import pytest

from zocal import pdk, template
from zocal.checks import coupling

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests/fixtures/zc_latch_x1.extracted.spice"
CELL = "zc_test"
CASE = """\
[cell]
name = "zc_test"

[coupling]
clocks = ["CK", "CK_N"]
pairs = [["D", "D_N"], ["Q", "Q_N"]]
outputs = [["Q", "Q_N"]]
"""
# the latch as first drawn: the CK lane beside D_N's lane, CK_N beside QH1's base lane
OLD_LATCH = {("CK", "D"): 4.906e-17, ("CK", "D_N"): 2.71228e-15, ("CK_N", "D"): 4.906e-17, ("CK_N", "D_N"): 3.549e-17,
             ("CK", "Q"): 6.506e-17, ("CK", "Q_N"): 1.1242e-16, ("CK_N", "Q"): 6.5548e-16, ("CK_N", "Q_N"): 9.465e-17,
             ("Q", "Q_N"): 4.1221e-15}


def netlist(capacitors, extra=""):
    lines = [f".subckt {CELL} D D_N CK CK_N Q Q_N VBIAS VCC VEE", "XQ1 Q D nc VEE npn13g2 nx=1",
             "XQ2 Q_N D_N nc VEE npn13g2 nx=1"]
    lines += [f"Cw{index} {first} {second} {value:g}" for index, ((first, second), value) in
              enumerate(capacitors.items())]
    return "\n".join(lines) + "\n" + extra + ".ends " + CELL + "\n"


def quiet(**changes):
    """Every clock alike to both wires of each pair, then the changed couplings in fF."""
    found = {(clock, net): 0.3e-15 for clock in ("CK", "CK_N") for net in ("D", "D_N", "Q", "Q_N")}
    found[("Q", "Q_N")] = 0.2e-15
    for key, value in changes.items():
        first, second = key.split("__")
        found[(first.replace("_n", "_N"), second.replace("_n", "_N"))] = value * 1e-15
    return found


@pytest.fixture
def folders(tmp_path):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / f"{CELL}.toml").write_text(CASE)
    return tmp_path, cases


def run(tmp_path, cases, text, gds=True):
    (tmp_path / f"{CELL}.spice").write_text(text)
    if gds:
        draw(tmp_path / f"{CELL}.gds", [])
    return coupling.main([CELL, "--netlists", str(tmp_path), "--gds", str(tmp_path), "--cases", str(cases)])


# second rule, at each limit and in both orders

@pytest.mark.parametrize("to_p, to_n, ok", [
    (1.0, 0.799, False), (0.799, 1.0, False),
    (1.0, 0.801, True), (0.801, 1.0, True),
    (0.49, 0.1, True), (0.1, 0.49, True),
    (0.51, 0.1, False), (0.1, 0.51, False),
])
def test_balance_limits(to_p, to_n, ok):
    assert coupling.balanced(to_p, to_n) is ok


@pytest.mark.parametrize("to_d, to_dn, code", [(1.0, 0.799, 1), (0.799, 1.0, 1), (1.0, 0.801, 0), (0.801, 1.0, 0),
                                               (0.49, 0.0, 0), (0.0, 0.49, 0), (0.51, 0.0, 1), (0.0, 0.51, 1)])
def test_clock_limits_through_the_netlist(folders, to_d, to_dn, code):
    tmp_path, cases = folders
    assert run(tmp_path, cases, netlist(quiet(CK__D=to_d, CK__D_n=to_dn))) == code


def test_pair_wire_counts_as_switching(folders):
    tmp_path, cases = folders
    assert run(tmp_path, cases, netlist(quiet(Q_n__D_n=0.6))) == 1


def test_capacitors_between_the_same_nets_add_up(tmp_path):
    path = tmp_path / "sum.spice"
    path.write_text(netlist(quiet()).replace(".ends", "Cx1 D CK 0.3f\nCx2 CK D 0.25e-15\n.ends"))
    found, _ = coupling.couplings(path, CELL)
    assert coupling.between(found, "CK", "D") == pytest.approx(0.85)


def test_first_latch_fails_and_redrawn_latch_passes(tmp_path):
    entry = coupling.Table(("CK", "CK_N"), (), (("D", "D_N"), ("Q", "Q_N")), (("Q", "Q_N"),))
    old = tmp_path / "old.spice"
    old.write_text(netlist(OLD_LATCH))
    failed = [(item.net, item.pair) for item in coupling.judge(*coupling.couplings(old, CELL), entry) if not item.ok]
    assert failed == [("CK", ("D", "D_N")), ("CK_N", ("Q", "Q_N"))]

    items = coupling.judge(*coupling.couplings(FIXTURE, "zc_latch_x1"), entry)
    assert len(items) == 8 and all(item.ok for item in items)


# inputs that must stop the check

def test_missing_net(folders):
    tmp_path, cases = folders
    found = {key: value for key, value in quiet().items() if "Q_N" not in key}
    text = netlist(found).replace(" Q_N VBIAS", " VBIAS").replace("XQ2 Q_N", "XQ2 QX")
    assert run(tmp_path, cases, text) == 2


def test_missing_netlist(folders):
    tmp_path, cases = folders
    draw(tmp_path / f"{CELL}.gds", [])
    assert coupling.main([CELL, "--netlists", str(tmp_path), "--gds", str(tmp_path), "--cases", str(cases)]) == 2


@pytest.mark.parametrize("text", [
    "",
    "garbage\n",
    netlist(quiet()).replace("3e-16", "3e-16x", 1),
    netlist(quiet(), "Cbad CK D\n"),
    netlist(quiet(), "Cneg CK D -1f\n"),
    netlist(quiet()).replace(".ends zc_test\n", ""),
    netlist(quiet()).replace(CELL, "zc_other"),
    netlist({}),
])
def test_garbled_netlist(folders, text):
    tmp_path, cases = folders
    assert run(tmp_path, cases, text) == 2


@pytest.mark.parametrize("line", ["L1 CK D 1n\n", ".include other.spice\n", "+ nx=1\n"])
def test_unparsed_line(folders, line):
    tmp_path, cases = folders
    assert run(tmp_path, cases, netlist(quiet(), line)) == 2


@pytest.mark.parametrize("case", [
    "[cell]\nname = \"zc_test\"\n",
    CASE.replace('clocks = ["CK", "CK_N"]', 'clocks = "CK"'),
    CASE.replace('pairs = [["D", "D_N"], ["Q", "Q_N"]]', 'pairs = [["D"]]'),
    CASE.replace('outputs = [["Q", "Q_N"]]', 'outputs = [["A", "A_N"]]'),
    CASE + "limit_ff = 1.0\n",
])
def test_bad_case_table(folders, case):
    tmp_path, cases = folders
    (cases / f"{CELL}.toml").write_text(case)
    assert run(tmp_path, cases, netlist(quiet())) == 2


def test_no_cell_to_check(tmp_path):
    assert coupling.main(["--all", "--cases", str(tmp_path)]) == 2


def test_listed_cells(folders):
    _, cases = folders
    (cases / "zc_plain.toml").write_text("[cell]\nname = \"zc_plain\"\n")
    assert coupling.listed(cases) == [CELL]


# first rule, traced in a drawn GDS

WIDTH = 20.16
EDGE = (("Q", 36, "right"), ("Q_N", 35, "right"))


def draw(path, shapes, labels=EDGE):
    """A cell with pins (name, track, side) and the given (metal, box) shapes."""
    t = template.load()
    layout = db.Layout()
    layout.dbu = pdk.DBU
    cell = layout.create_cell(CELL)

    def layer(metal, purpose="drawing"):
        return layout.layer(*pdk.layer(metal, purpose))

    cell.shapes(layer("Metal1")).insert(db.DBox(0, 0, WIDTH, 2.0))
    for name, track, side in labels:
        y = t.track_y(track)
        left = WIDTH - 0.4 if side == "right" else 0.0
        box = db.DBox(left, y - 0.2, left + 0.4, y + 0.2)
        cell.shapes(layer("Metal2")).insert(box)
        cell.shapes(layer("Metal2", "pin")).insert(box)
        cell.shapes(layer("Metal2", "pin")).insert(db.DText(name, db.DTrans(box.center().x, box.center().y)))
    for metal, box in shapes:
        cell.shapes(layer(metal)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def wire(track, left, right):
    y = template.load().track_y(track)
    return ("Metal2", (left, y - 0.2, right, y + 0.2))


def tracks(length):
    """Q and Q_N on the right-edge data tracks, both drawn length in from the edge."""
    left = round(WIDTH - length, 3)
    return [wire(36, left, WIDTH), wire(35, left, WIDTH)]


def runs(tmp_path, shapes, labels=EDGE):
    return coupling.neighbour_runs(draw(tmp_path / "rule.gds", shapes, labels), CELL, ("Q", "Q_N"), template.load())


def test_edge_window_is_the_keepout_and_half_a_lane_and_track():
    assert coupling.edge_window(template.load()) == pytest.approx(1.02)


def test_edge_stretch_at_its_limit_passes(tmp_path):
    assert runs(tmp_path, tracks(1.02)) == []


def test_edge_stretch_just_past_its_limit_fails(tmp_path):
    found = runs(tmp_path, tracks(1.025))
    assert [(run.metal, run.length_um) for run in found] == [("Metal2", 1.025)]


def test_long_neighbours_fail(tmp_path):
    found = runs(tmp_path, tracks(12.0))
    assert [(run.metal, run.length_um) for run in found] == [("Metal2", 12.0)]


def test_one_free_track_between_passes(tmp_path):
    labels = (("Q", 36, "right"), ("Q_N", 34, "right"))
    assert runs(tmp_path, [wire(36, 2.0, WIDTH), wire(34, 2.0, WIDTH)], labels) == []


# pins on opposite edges, so no edge stretch applies
@pytest.mark.parametrize("length, count", [(0.835, 0), (0.845, 1)])
def test_landing_against_run(tmp_path, length, count):
    labels = (("Q", 36, "right"), ("Q_N", 35, "left"))
    assert len(runs(tmp_path, [wire(36, 5.0, WIDTH), wire(35, 0.0, 5.0 + length)], labels)) == count


@pytest.mark.parametrize("pitch, count", [(0.48, 1), (0.96, 0)])
def test_metal3_lanes(tmp_path, pitch, count):
    t = template.load()
    q, qn = t.track_y(36), t.track_y(35)
    shapes = [wire(36, WIDTH - 3.0, WIDTH), wire(35, WIDTH - 1.02, WIDTH),
              ("Metal3", (WIDTH - 0.9 - pitch, 10.0, WIDTH - 0.7 - pitch, q)),
              ("Via2", (WIDTH - 0.895 - pitch, q - 0.095, WIDTH - 0.705 - pitch, q + 0.095)),
              ("Metal3", (WIDTH - 0.9, 10.0, WIDTH - 0.7, qn)),
              ("Via2", (WIDTH - 0.895, qn - 0.095, WIDTH - 0.705, qn + 0.095))]
    assert [run.metal for run in runs(tmp_path, shapes)] == ["Metal3"] * count


def test_missing_label(tmp_path):
    path = draw(tmp_path / "one.gds", [], labels=(("Q", 36, "right"),))
    with pytest.raises(coupling.CouplingInputError, match="no pin label Q_N"):
        coupling.neighbour_runs(path, CELL, ("Q", "Q_N"), template.load())


def test_missing_gds(folders):
    tmp_path, cases = folders
    assert run(tmp_path, cases, netlist(quiet()), gds=False) == 2


def test_rule_one_fails_the_cell(folders):
    tmp_path, cases = folders
    (tmp_path / f"{CELL}.spice").write_text(netlist(quiet()))
    draw(tmp_path / f"{CELL}.gds", tracks(6.0))
    assert coupling.main([CELL, "--netlists", str(tmp_path), "--gds", str(tmp_path), "--cases", str(cases)]) == 1


# open list rows for the coupling check

def run_held(monkeypatch, tmp_path, misses, rows):
    monkeypatch.setattr(coupling, "check_cell", lambda name, *rest: misses[name])
    pending = tmp_path / "pending"
    pending.write_text(rows)
    return coupling.main([*misses, "--pending", str(pending)])


def test_pending_row_holds_misses_open(monkeypatch, tmp_path):
    assert run_held(monkeypatch, tmp_path, {"zc_div2_x1": 3}, "coupling:zc_div2_x1  bus wires misses\n") == 0


def test_pending_row_holds_only_its_own_cell(monkeypatch, tmp_path):
    misses = {"zc_div2_x1": 3, "zc_latch_x1": 1}
    assert run_held(monkeypatch, tmp_path, misses, "coupling:zc_div2_x1  bus wires misses\n") == 1


def test_stale_pending_row_fails(monkeypatch, tmp_path):
    assert run_held(monkeypatch, tmp_path, {"zc_div2_x1": 0}, "coupling:zc_div2_x1  bus wires misses\n") == 1


def test_pending_row_for_unchecked_cell_fails(monkeypatch, tmp_path):
    assert run_held(monkeypatch, tmp_path, {"zc_latch_x1": 0}, "coupling:zc_div2_x1  bus wires misses\n") == 1


def test_pending_row_without_reason_is_an_input_error(monkeypatch, tmp_path):
    assert run_held(monkeypatch, tmp_path, {"zc_div2_x1": 3}, "coupling:zc_div2_x1\n") == 2


def test_missing_pending_file_is_an_input_error(monkeypatch, tmp_path):
    monkeypatch.setattr(coupling, "check_cell", lambda name, *rest: 0)
    assert coupling.main(["zc_latch_x1", "--pending", str(tmp_path / "none")]) == 2
