import re

import klayout.db as db
import pytest

from zocal import layout as draw
from zocal import pcells

PCELLS = {
    "DiffPair": pcells.DiffPair,
    "LoadPair": pcells.LoadPair,
    "TailSource": pcells.TailSource,
    "TapStrip": pcells.TapStrip,
}
LEGAL = {
    "DiffPair": {"nx": 1, "spacing": 5.8},
    "LoadPair": {"device": "rppd", "w": 1.2, "l": 1.12, "spacing": 5.8},
    "TailSource": {"nx": 2, "w": 1.2, "l": 1.12, "units": 2},
    "TapStrip": {"length": 10.0, "width": 0.78, "vertical": True},
}


def check(name, **changes):
    PCELLS[name]().check_params(**{**LEGAL[name], **changes})


# limits that pass

ACCEPTED = [
    ("DiffPair", {"nx": 1, "spacing": 5.8}),
    ("DiffPair", {"nx": 4, "spacing": 11.35}),
    ("DiffPair", {"nx": 1, "spacing": 6.91}),
    ("DiffPair", {"nx": 1, "spacing": 40.0}),
    ("LoadPair", {"w": 0.5}),
    ("LoadPair", {"w": 2.4}),
    ("LoadPair", {"l": 0.5}),
    ("LoadPair", {"l": 4.0}),
    ("LoadPair", {"device": "rsil", "w": 1.0}),
    # l + 2 * (head + 0.18) + EXTB.b: 1.12 + 1.22 + 0.31 for rppd, 0.5 + 1.06 + 0.31 for rsil
    ("LoadPair", {"l": 1.12, "spacing": 2.65}),
    ("LoadPair", {"device": "rsil", "w": 1.0, "l": 0.5, "spacing": 1.87}),
    ("TailSource", {"nx": 1}),
    ("TailSource", {"nx": 4}),
    ("TailSource", {"w": 1.1}),
    ("TailSource", {"w": 2.4}),
    ("TailSource", {"l": 0.5}),
    ("TailSource", {"l": 4.0}),
    ("TapStrip", {"length": 2.0}),
    ("TapStrip", {"length": 160.0}),
    ("TapStrip", {"width": 0.78}),
    ("TapStrip", {"width": 2.0}),
]


@pytest.mark.parametrize("name, changes", ACCEPTED)
def test_limit_accepted(name, changes):
    check(name, **changes)


# just past each limit

REJECTED = [
    ("DiffPair", {"nx": 0}, "nx must be 1 to 4"),
    ("DiffPair", {"nx": 5, "spacing": 20.0}, "nx must be 1 to 4"),
    ("DiffPair", {"nx": 1.0}, "nx must be 1 to 4"),
    ("DiffPair", {"nx": 1, "spacing": 5.795}, "below 5.800"),
    ("DiffPair", {"nx": 4, "spacing": 11.345}, "below 11.350"),
    ("DiffPair", {"nx": 1, "spacing": 6.0}, "neither shares the rings"),
    ("DiffPair", {"nx": 1, "spacing": 6.905}, "neither shares the rings"),
    ("DiffPair", {"nx": 1, "spacing": 40.005}, "above 40"),
    ("DiffPair", {"nx": 1, "spacing": 10.0025}, "off the 5 nm grid"),
    ("LoadPair", {"device": "rhigh"}, "rppd or rsil"),
    ("LoadPair", {"w": 0.495}, "rppd load w 0.495"),
    ("LoadPair", {"w": 2.405}, "rppd load w 2.405"),
    ("LoadPair", {"l": 0.495}, "rppd load l 0.495"),
    ("LoadPair", {"l": 4.005}, "rppd load l 4.005"),
    ("LoadPair", {"device": "rsil", "w": 1.005}, "rsil load w 1.005"),
    ("LoadPair", {"w": 1.2025}, "5 nm grid"),
    ("LoadPair", {"l": 1.12, "spacing": 2.645}, "spacing 2.645"),
    ("LoadPair", {"device": "rsil", "w": 1.0, "l": 0.5, "spacing": 1.865}, "spacing 1.865"),
    ("TailSource", {"nx": 0}, "tail nx"),
    ("TailSource", {"nx": 5}, "tail nx"),
    ("TailSource", {"w": 1.095}, "tail unit w 1.095"),
    ("TailSource", {"w": 2.405}, "tail unit w 2.405"),
    ("TailSource", {"l": 0.495}, "tail unit l 0.495"),
    ("TailSource", {"l": 4.005}, "tail unit l 4.005"),
    ("TailSource", {"units": 1}, "not 1"),
    ("TailSource", {"units": 3}, "not 3"),
    ("TailSource", {"l": 1.1225}, "5 nm grid"),
    ("TapStrip", {"length": 1.995}, "length 1.995"),
    ("TapStrip", {"length": 160.005}, "length 160.005"),
    ("TapStrip", {"width": 0.775}, "width 0.775"),
    ("TapStrip", {"width": 2.005}, "width 2.005"),
    ("TapStrip", {"length": 10.0025}, "5 nm grid"),
    ("TapStrip", {"width": 1.0025}, "5 nm grid"),
]


@pytest.mark.parametrize("name, changes, problem", REJECTED)
def test_limit_rejected(name, changes, problem):
    with pytest.raises(pcells.ParameterError, match=problem):
        check(name, **changes)


def test_load_spacing_off_grid():
    with pytest.raises(pcells.ParameterError, match="5 nm grid"):
        check("LoadPair", spacing=5.8025)


# static variants

NAMES = {
    "DiffPair": "zc_diffpair_nx1_spacing5p8",
    "LoadPair": "zc_loadpair_devicerppd_w1p2_l1p12_spacing5p8",
    "TailSource": "zc_tailsource_nx2_w1p2_l1p12_units2",
    "TapStrip": "zc_tapstrip_length10_width0p78_vertical1",
}


@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


@pytest.mark.parametrize("name", PCELLS)
def test_variant_name(layout, name):
    cell = pcells.variant(layout, name, LEGAL[name])
    assert cell.name == NAMES[name] == pcells.variant_name(name, LEGAL[name])
    assert not cell.is_proxy()
    assert not cell.is_empty()


@pytest.mark.parametrize("name", PCELLS)
def test_variant_leaves_no_proxy(layout, name):
    pcells.variant(layout, name, LEGAL[name])
    assert [cell.name for cell in layout.each_cell() if cell.is_proxy()] == []
    assert [cell.name for cell in layout.each_cell() if "$" in cell.name] == []


def test_variant_reused(layout):
    first = pcells.variant(layout, "DiffPair", LEGAL["DiffPair"])
    second = pcells.variant(layout, "DiffPair", dict(LEGAL["DiffPair"]))
    assert first.cell_index() == second.cell_index()


def test_variant_checks_params(layout):
    params = {**LEGAL["TapStrip"], "width": 0.775}
    with pytest.raises(pcells.ParameterError, match="tap strip width 0.775"):
        pcells.variant(layout, "TapStrip", params)
    assert layout.cell(pcells.variant_name("TapStrip", params)) is None


# names from every parameter

def test_name_fills_in_defaults():
    assert pcells.variant_name("TailSource", {"nx": 2}) == NAMES["TailSource"]
    assert pcells.variant_name("DiffPair", {}) == NAMES["DiffPair"]


def test_loads_differing_in_device_only(layout):
    rppd = {"device": "rppd", "w": 1.0, "l": 2.0, "spacing": 5.8}
    rsil = {**rppd, "device": "rsil"}
    assert pcells.variant_name("LoadPair", rppd) != pcells.variant_name("LoadPair", rsil)
    first = pcells.variant(layout, "LoadPair", rppd)
    second = pcells.variant(layout, "LoadPair", rsil)
    assert first.cell_index() != second.cell_index()
    children = [{layout.cell(index).name for index in cell.each_child_cell()} for cell in (first, second)]
    assert children == [{"rppd_w1_l2"}, {"rsil_w1_l2"}]


def test_tails_differing_in_units_only():
    two = pcells.variant_name("TailSource", {**LEGAL["TailSource"], "units": 2})
    three = pcells.variant_name("TailSource", {**LEGAL["TailSource"], "units": 3})
    assert two != three
    assert three == "zc_tailsource_nx2_w1p2_l1p12_units3"


@pytest.mark.parametrize("name", PCELLS)
def test_names_are_plain(name):
    assert re.fullmatch(r"[A-Za-z0-9_]+", pcells.variant_name(name, LEGAL[name]))


def test_unknown_parameter_refused():
    with pytest.raises(pcells.ParameterError, match="DiffPair has no parameter pitch"):
        pcells.variant_name("DiffPair", {"nx": 1, "pitch": 5.8})


# a name taken with other parameters

def test_name_taken_by_other_parameters(layout):
    pcells.variant(layout, "DiffPair", {"nx": 1, "spacing": 5.8})
    # 0.1 nm apart, below what a name shows
    with pytest.raises(draw.VariantError, match="zc_diffpair_nx1_spacing5p8 is taken"):
        pcells.variant(layout, "DiffPair", {"nx": 1, "spacing": 5.8000001})


def test_name_taken_by_a_hand_made_cell(layout):
    layout.create_cell(NAMES["DiffPair"])
    with pytest.raises(draw.VariantError, match="made by hand"):
        pcells.variant(layout, "DiffPair", LEGAL["DiffPair"])


def test_kit_device_name_taken_by_other_parameters(layout):
    draw.rppd(layout, 1.2, 1.12)
    with pytest.raises(draw.VariantError, match="rppd_w1p2_l1p12 is taken"):
        draw.rppd(layout, 1.2000001, 1.12)
    assert draw.rppd(layout, 1.2, 1.12).name == "rppd_w1p2_l1p12"


def test_record_stays_out_of_the_gds(layout, tmp_path):
    cell = pcells.variant(layout, "DiffPair", LEGAL["DiffPair"])
    assert cell.meta_info_value(draw.RECORD) == {"primitive": "DiffPair", "params": LEGAL["DiffPair"]}
    layout.write(str(tmp_path / "pair.gds"))
    loaded = db.Layout()
    loaded.read(str(tmp_path / "pair.gds"))
    assert loaded.cell(NAMES["DiffPair"]).meta_info_value(draw.RECORD) is None
