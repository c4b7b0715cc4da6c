import klayout.db as db
import pytest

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
    ("LoadPair", {"l": 1.12, "spacing": 2.38}),
    ("TailSource", {"nx": 1}),
    ("TailSource", {"nx": 4}),
    ("TailSource", {"w": 1.1}),
    ("TailSource", {"w": 2.4}),
    ("TailSource", {"l": 0.5}),
    ("TailSource", {"l": 4.0}),
    ("TapStrip", {"length": 2.0}),
    ("TapStrip", {"length": 60.0}),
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
    ("LoadPair", {"l": 1.12, "spacing": 2.375}, "spacing 2.375"),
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
    ("TapStrip", {"length": 60.005}, "length 60.005"),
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

@pytest.fixture
def layout():
    fresh = db.Layout()
    fresh.dbu = 0.001
    return fresh


@pytest.mark.parametrize("name", PCELLS)
def test_variant_name(layout, name):
    cell = pcells.variant(layout, name, LEGAL[name], f"zc_test_{name.lower()}")
    assert cell.name == f"zc_test_{name.lower()}"
    assert not cell.is_proxy()
    assert not cell.is_empty()


@pytest.mark.parametrize("name", PCELLS)
def test_variant_leaves_no_proxy(layout, name):
    pcells.variant(layout, name, LEGAL[name], f"zc_test_{name.lower()}")
    assert [cell.name for cell in layout.each_cell() if cell.is_proxy()] == []
    assert [cell.name for cell in layout.each_cell() if "$" in cell.name] == []


def test_variant_reused(layout):
    first = pcells.variant(layout, "DiffPair", LEGAL["DiffPair"], "zc_test_pair")
    second = pcells.variant(layout, "DiffPair", LEGAL["DiffPair"], "zc_test_pair")
    assert first.cell_index() == second.cell_index()


def test_variant_checks_params(layout):
    with pytest.raises(pcells.ParameterError, match="tap strip width 0.775"):
        pcells.variant(layout, "TapStrip", {**LEGAL["TapStrip"], "width": 0.775}, "zc_test_tapstrip")
    assert layout.cell("zc_test_tapstrip") is None
