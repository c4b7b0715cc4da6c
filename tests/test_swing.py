import pytest

from zocal import template
from zocal.checks import swing

SHEETS = {"typ": 260.0, "bcs": 234.0, "wcs": 286.0}
CORNERS = {"tt": ("typ", 27.0), "ss": ("wcs", 125.0), "ff": ("bcs", -40.0)}


@pytest.fixture
def case():
    return template.case("zc_latch_x1")


def expected(case, corner, tail_ma=1.0):
    res, temp = CORNERS[corner]
    return tail_ma * swing.rppd_ohm(case["load"]["w"], case["load"]["l"], SHEETS[res], temp)


def measured_at(case, scale):
    return {corner: (expected(case, corner) * scale.get(corner, 1.0), 1.0) for corner in CORNERS}


# hand values

def test_load_matches_hand_and_kit_pcell():
    # 260 * 1.12 / 1.206 + 2 * 35 / 1.2; the kit's rppd PCell labels the same unit r=299.793
    assert swing.rppd_ohm(1.2, 1.12, 260.0) == pytest.approx(299.79, abs=0.01)
    assert swing.rppd_ohm(1.2, 1.12, 260.0) == pytest.approx(299.793, abs=0.005)


def test_hot_load_by_hand():
    # 286 * (1 + 170e-6 * 98 + 0.4e-6 * 98^2) * 1.12 / 1.206 + 70 / 1.2 * (1 - 950e-6 * 98)
    hand = 286 * (1 + 0.01666 + 0.0038416) * 1.12 / 1.206 + 70 / 1.2 * (1 - 0.0931)
    assert swing.rppd_ohm(1.2, 1.12, 286.0, 125.0) == pytest.approx(hand, rel=1e-6)
    assert hand == pytest.approx(324.0, abs=0.1)


@pytest.mark.parametrize("res,temp", [("typ", 27.0), ("bcs", -40.0), ("wcs", 125.0)])
def test_load_to_emitter_ratio_is_half(res, temp):
    unit = swing.rppd_ohm(1.2, 1.12, SHEETS[res], temp)
    emitter = 2 * swing.rppd_ohm(1.2, 1.12, SHEETS[res], temp)
    assert unit / emitter == pytest.approx(0.5, rel=1e-12)


def test_kit_sheet_values():
    assert swing.kit_sheet_values() == SHEETS


def test_kit_sheet_values_nokit(tmp_path):
    with pytest.raises(swing.SwingInputError, match="nokit"):
        swing.kit_sheet_values(tmp_path / "nokit")


# limits

@pytest.mark.parametrize("scale,ok", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (2.0, False), (0.5, False)])
def test_just_past_ten_percent(case, scale, ok):
    rows = swing.check(case, measured_at(case, {"ss": scale}), CORNERS, SHEETS)
    assert rows[0].corner == "ss"
    assert rows[0].ok is ok


def test_worst_corner_first_in_both_orders(case):
    one = swing.check(case, measured_at(case, {"tt": 1.05, "ff": 0.93}), CORNERS, SHEETS)
    other = swing.check(case, measured_at(case, {"tt": 0.93, "ff": 1.05}), CORNERS, SHEETS)
    assert [row.corner for row in one][:2] == ["ff", "tt"]
    assert [row.corner for row in other][:2] == ["tt", "ff"]


def test_reference_table_holds(case):
    measured = {corner: (case["measured"]["swing_mv"][corner], case["measured"]["tail_ma"][corner]) for corner in CORNERS}
    rows = swing.check(case, measured, CORNERS, SHEETS)
    assert all(row.ok for row in rows)
    reference = case["reference"]
    assert reference["swing_mv"] == pytest.approx(reference["tail_ma"] * reference["load_ohm"], rel=0.001)


# bad input

def test_missing_corner_fails(case):
    measured = measured_at(case, {})
    del measured["ff"]
    with pytest.raises(swing.SwingInputError, match="corner ff"):
        swing.check(case, measured, CORNERS, SHEETS)


def test_values_file_missing(tmp_path):
    with pytest.raises(swing.SwingInputError, match="file not found"):
        swing.read_values(tmp_path / "values.csv")


def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatch_swing,tt,abc,mV,layout\n")
    with pytest.raises(swing.SwingInputError, match="line 2"):
        swing.read_values(path)


def test_values_without_header(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("latch_swing,tt,297,mV,layout\n")
    with pytest.raises(swing.SwingInputError, match="header"):
        swing.read_values(path)


def test_cli_missing_row(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nlatch_swing,tt,297,mV,layout\n")
    assert swing.main(["zc_latch_x1", "--values", str(path)]) == 2


def test_cli_reads_a_full_table(tmp_path):
    path = tmp_path / "values.csv"
    lines = ["row,where,value,unit,netlist"]
    for corner, (swing_mv, tail_ma) in {"tt": (297.1, 1.0012), "ss": (292.8, 0.92565), "ff": (298.6, 1.083)}.items():
        lines += [f"latch_swing,{corner},{swing_mv},mV,layout", f"latch_tail_current,{corner},{tail_ma},mA,layout"]
    path.write_text("\n".join(lines) + "\n")
    assert swing.main(["zc_latch_x1", "--values", str(path)]) == 0
    path.write_text(path.read_text().replace("292.8", "592.8"))
    assert swing.main(["zc_latch_x1", "--values", str(path)]) == 1
