import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import pytest

from zocal import kitconst
from zocal.kitconst import Row, StudyError

ROOT = Path(__file__).resolve().parents[1]
TABLE = ROOT / "tests/cases/kit_constants.toml"
REPORT = ROOT / "doc/kit_constants.rst"
DECK = "libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json"
MODELS = "libs.tech/ngspice/models/cornerRES.lib"
LAYERS = "libs.tech/klayout/tech/sg13g2.lyp"
PYCELL_TECH = "libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json"
PYCELL_NPN = "libs.tech/klayout/python/sg13g2_pycell_lib/ihp/npn13G2_code.py"
TECH = "ihp/tech.py"
RESISTORS = "ihp/cells/resistors.py"
BJT = "ihp/cells/bjt_transistors.py"


def named_files():
    rows = tomllib.loads(TABLE.read_text())["value"]
    return sorted({row["package"]["file"] for row in rows}), sorted({row["kit"]["file"] for row in rows})


@pytest.fixture(scope="module")
def installed():
    return kitconst.installed_root()


@pytest.fixture
def copies(tmp_path, installed):
    """Every file that the table names, copied from the installed package and the kit."""
    package, kit = tmp_path / "package", tmp_path / "pdk" / kitconst.KIT
    package_files, kit_files = named_files()
    for name in package_files:
        (package / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(installed / name, package / name)
    source = kitconst.kit_folder()
    for name in kit_files:
        (kit / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / name, kit / name)
    for path in (source / kitconst.RULE_DECKS).rglob("*.drc"):
        target = kit / kitconst.RULE_DECKS / path.relative_to(source / kitconst.RULE_DECKS)
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(path, target)
    return SimpleNamespace(package=package, pdk=tmp_path / "pdk", kit=kit)


def study_of(copies, table=TABLE):
    return kitconst.Study(table, copies.package, str(copies.pdk))


def by_name(study):
    return {row.name: row for row in study.rows}


def edit(path, old, new):
    """Replace the first occurrence of old."""
    text = path.read_text()
    assert old in text, f"{old!r} is not in {path}"
    path.write_text(text.replace(old, new, 1))


def row(package, kit, name="value", unit="um"):
    return Row("group", name, unit, "ihp/tech.py", "TechIHP.value", DECK, "drc_rules.value", package, kit)


# the installed package against the kit

def test_every_row_resolves():
    study = kitconst.Study()
    assert len(study.rows) == len(tomllib.loads(TABLE.read_text())["value"])


def test_committed_report_is_current():
    assert kitconst.report(kitconst.Study()) == REPORT.read_text()


def test_copies_read_as_installed(copies):
    assert by_name(study_of(copies)) == by_name(kitconst.Study())


def test_rppd_sheet_by_hand():
    # 300 ohm/sq read in ihp-gdsfactory 2.0.1, ihp/tech.py, class TechIHP, rppd_sheet_res
    # 260 ohm/sq read in the kit, libs.tech/ngspice/models/cornerRES.lib, .LIB res_typ, .param rsh_rppd
    package, kit = 300.0, 260.0
    absolute = package - kit
    relative = absolute / kit
    assert relative == pytest.approx(0.1538, abs=1e-4)
    found = by_name(kitconst.Study())["rppd sheet resistance in the technology table"]
    assert found.package_value == pytest.approx(package, rel=1e-9)
    assert found.kit_value == pytest.approx(kit, rel=1e-9)
    assert found.absolute == pytest.approx(absolute, rel=1e-9)
    assert found.relative == pytest.approx(relative, rel=1e-6)
    assert not found.same


def test_make_target_writes_report(tmp_path, capsys):
    out = tmp_path / "kit_constants.rst"
    assert kitconst.main(["--out", str(out)]) == 0
    assert out.read_text() == REPORT.read_text()
    assert "values compared" in capsys.readouterr().out


# missing, garbled and absent sources fail

@pytest.mark.parametrize("name", named_files()[0] + named_files()[1])
def test_missing_source_fails(copies, name):
    root = copies.package if name.startswith("ihp/") else copies.kit
    (root / name).unlink()
    with pytest.raises(StudyError, match=f"{name}: file not found"):
        study_of(copies).rows


def test_missing_source_exits_nonzero(copies, tmp_path, capsys):
    (copies.kit / MODELS).unlink()
    out = tmp_path / "report.rst"
    code = kitconst.main(["--out", str(out), "--package-root", str(copies.package), "--pdk-root", str(copies.pdk)])
    assert code == 1
    assert "cornerRES.lib: file not found" in capsys.readouterr().err
    assert not out.exists()


def test_missing_rule_files_fail(copies):
    for path in (copies.kit / kitconst.RULE_DECKS).rglob("*.drc"):
        path.unlink()
    with pytest.raises(StudyError, match="no rule files"):
        kitconst.report(study_of(copies))


GARBLED = [
    ("package", TECH, "class TechIHP(BaseModel):", "class TechIHP(BaseModel:", "not readable Python"),
    ("kit", DECK, '"Cnt_a": 0.16,', '"Cnt_a": 0.16,,', "not readable JSON"),
    ("kit", PYCELL_TECH, '"npn13G2_maxLE": "0.07u",', '"npn13G2_maxLE": 0.07u,', "not readable JSON"),
    ("kit", MODELS, ".param rsh_rppd  = 260.0", ".param rsh_rppd  260.0", "not a list of name = value"),
    ("kit", MODELS, ".param rsh_rppd  = 260.0", ".param rsh_rppd  = ohms", "'ohms' is not a number"),
    ("kit", MODELS, ".ENDL res_typ\n", "\n", "opens a section inside .LIB res_typ"),
    ("kit", LAYERS, "<name>PolyRes.drawing</name>", "<name>PolyRes.drawing</nam>", "not readable XML"),
    ("kit", LAYERS, "<source>128/0</source>", "<source>128-0</source>", "not LAYER/DATATYPE"),
    ("kit", PYCELL_NPN, "stepX = 1.85", "stepX = = 1.85", "not readable Python"),
]


@pytest.mark.parametrize("side, name, old, new, message", GARBLED, ids=[case[4] + " " + case[1].split("/")[-1]
                                                                       for case in GARBLED])
def test_garbled_source_fails(copies, side, name, old, new, message):
    edit((copies.package if side == "package" else copies.kit) / name, old, new)
    with pytest.raises(StudyError, match=message):
        study_of(copies).rows


def test_unterminated_section_fails(copies):
    path = copies.kit / MODELS
    text = path.read_text()
    path.write_text(text[:text.index(".ENDL res_typ")])
    with pytest.raises(StudyError, match=".LIB res_typ has no .ENDL"):
        study_of(copies).rows


# the end of the npn13G2 signature, which its schematic function does not share
NPN_TAIL = ('    emitter_width: float = 0.7,\n    Nx: int = 1,\n    Ny: int = 1,\n    text: str = "npn13G2",\n'
            "    CMetY1: float = 0,\n    CMetY2: float = 0,\n) -> gf.Component:")
ABSENT = [
    ("package", TECH, "rppd_sheet_res:", "rppd_sheet_ohm:", "TechIHP.rppd_sheet_res is not assigned"),
    ("package", RESISTORS, "SHEET_RESISTANCE = 7.0", "SHEET_OHM = 7.0", "rsil.SHEET_RESISTANCE is not assigned"),
    ("package", RESISTORS, "def rppd(", "def rppd_cell(", "no class or function rppd"),
    ("package", BJT, NPN_TAIL, NPN_TAIL.replace("emitter_width", "window_width"),
     "npn13G2 has no parameter emitter_width with a default"),
    ("kit", DECK, '"Cnt_a": 0.16,', "", "no drc_rules.Cnt_a"),
    ("kit", MODELS, ".param rsh_rppd  = 260.0", "", "sets rsh_rppd 0 times"),
    ("kit", MODELS, ".LIB res_typ\n", ".LIB res_typical\n", "no .LIB res_typ"),
    ("kit", LAYERS, "<name>PolyRes.drawing</name>", "<name>PolyRes.pin</name>", "no layer PolyRes.drawing"),
    ("kit", PYCELL_TECH, '"npn13G2_maxLE": "0.07u",', "", "no techParams.npn13G2_maxLE"),
    ("kit", PYCELL_NPN, "stepX = 1.85", "step = 1.85", "npn13G2.stepX is not assigned"),
]


@pytest.mark.parametrize("side, name, old, new, message", ABSENT, ids=[case[4] for case in ABSENT])
def test_absent_value_fails(copies, side, name, old, new, message):
    edit((copies.package if side == "package" else copies.kit) / name, old, new)
    with pytest.raises(StudyError, match=message):
        study_of(copies).rows


def test_parameter_without_default_fails(copies):
    edit(copies.package / BJT, "def npn13G2(\n", "def npn13G2(\n    *,\n    emitter_width: float,\n")
    edit(copies.package / BJT, NPN_TAIL, NPN_TAIL.replace("    emitter_width: float = 0.7,\n", ""))
    with pytest.raises(StudyError, match="npn13G2 has no parameter emitter_width with a default"):
        study_of(copies).rows


def test_computed_constant_fails(copies):
    edit(copies.package / TECH, "rppd_sheet_res: float = 300.0", "rppd_sheet_res: float = 150.0 * 2")
    with pytest.raises(StudyError, match="TechIHP.rppd_sheet_res is not a number or a layer pair"):
        study_of(copies).rows


def test_constant_assigned_twice_fails(copies):
    # the first SHEET_RESISTANCE = 300.0 is the rppd cell's
    edit(copies.package / RESISTORS, "    SHEET_RESISTANCE = 300.0\n",
         "    SHEET_RESISTANCE = 300.0\n    SHEET_RESISTANCE = 260.0\n")
    with pytest.raises(StudyError, match="rppd.SHEET_RESISTANCE is assigned 2 times with different values"):
        study_of(copies).rows


def test_every_failing_row_is_named(copies):
    edit(copies.kit / DECK, '"V1_a": 0.19,', "")
    with pytest.raises(StudyError) as error:
        study_of(copies).rows
    assert str(error.value).startswith("Via1 width, Via1 width in RF layout and npn13G2 Via1 width: ")
    assert str(error.value).endswith("sg13g2_tech_default.json: no drc_rules.V1_a")


def test_errors_of_many_rows_are_counted(copies):
    (copies.kit / DECK).unlink()
    first = "rsil minimum width in the technology table, rsil minimum length in the technology table"
    with pytest.raises(StudyError, match=rf"^{first}, rsil cell width floor and \d+ more rows: .*file not found$"):
        study_of(copies).rows


# differences are reported and never fail

def test_difference_is_reported_not_judged(copies, tmp_path):
    # the first rsh_rppd of cornerRES.lib is the one of res_typ
    edit(copies.kit / MODELS, ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 2600.0")
    out = tmp_path / "report.rst"
    code = kitconst.main(["--out", str(out), "--package-root", str(copies.package), "--pdk-root", str(copies.pdk)])
    assert code == 0
    found = by_name(study_of(copies))["rppd sheet resistance in the SAX model"]
    assert (found.package_value, found.kit_value, found.same) == (260.0, 2600.0, False)
    assert found.relative == pytest.approx(-0.9)
    assert "     - -2340 (-90.0 %)" in out.read_text()


def test_equal_values_report_none():
    assert kitconst.difference(row(0.16, 0.16)) == "none"
    assert kitconst.difference(row((8, 0), (8, 0), unit="layer")) == "none"
    assert kitconst.difference(row((8, 0), (8, 2), unit="layer")) == "differs"


def test_same_within_float_noise_only():
    assert row(0.2 + 0.5e-9, 0.2).same
    assert not row(0.2 + 2e-9, 0.2).same
    assert not row(0.2 - 2e-9, 0.2).same


def test_kit_zero_has_no_relative_difference():
    zero = row(0.06, 0.0)
    assert zero.relative is None
    assert kitconst.difference(zero) == "+0.06 (the kit's value is 0)"


def test_largest_in_both_orders():
    small, large = row(0.22, 0.2, "small"), row(0.1, 0.2, "large")
    assert kitconst.largest([small, large]).name == "large"
    assert kitconst.largest([large, small]).name == "large"


def test_largest_ignores_kit_zero_and_layers():
    zero, layer, small = row(5.0, 0.0, "zero"), row((1, 0), (2, 0), "layer", "layer"), row(0.21, 0.2, "small")
    assert kitconst.largest([zero, layer, small]).name == "small"
    assert kitconst.largest([small, layer, zero]).name == "small"
    assert kitconst.largest([zero, layer]) is None


def test_largest_tie_keeps_table_order():
    first, second = row(0.3, 0.2, "first"), row(0.1, 0.2, "second")
    assert kitconst.largest([first, second]).name == "first"
    assert kitconst.largest([second, first]).name == "second"


# the table and the environment

def write_table(tmp_path, rows, package='[package]\nname = "ihp-gdsfactory"\nversion = "2.0.1"\n'):
    path = tmp_path / "table.toml"
    path.write_text(package + "".join("\n[[value]]\n" + body for body in rows))
    return path


ROW = ('group = "g"\nname = "Cont width"\nunit = "um"\n'
       'package = { file = "ihp/tech.py", symbol = "TechIHP.cont_size" }\n'
       f'kit = {{ file = "{DECK}", key = "drc_rules.Cnt_a" }}\n')


def test_small_table_reads(copies, tmp_path):
    assert by_name(study_of(copies, write_table(tmp_path, [ROW])))["Cont width"].same


@pytest.mark.parametrize("rows, package, message", [
    ([ROW], "", "no \\[package\\] table"),
    ([], None, "no \\[\\[value\\]\\] rows"),
    ([ROW.replace('unit = "um"\n', "")], None, "must have exactly the fields"),
    ([ROW.replace('"um"', '"mil"')], None, "unit 'mil' is not one of"),
    ([ROW, ROW], None, "'Cont width' is named twice"),
    ([ROW.replace('symbol = "TechIHP.cont_size"', 'name = "TechIHP.cont_size"')], None,
     "package must give file and symbol"),
    ([ROW.replace('name = "Cont width"', "name = 7")], None, "every field must be a text"),
    ([ROW.replace('key = "drc_rules.Cnt_a"', 'key = ""')], None, "every field must be a text"),
    ([ROW.replace('"um"', '"layer"')], None, "unit layer, but the values are 0.16 and 0.16"),
    ([ROW.replace("TechIHP.cont_size", "LayerMapIHP.Contdrawing")], None, "unit um, but the values are 6/0 and 0.16"),
    ([ROW.replace("TechIHP.cont_size", "TechIHP.cont_size + LayerMapIHP.Contdrawing")], None,
     "arithmetic on a layer pair"),
    ([ROW.replace("TechIHP.cont_size", "max(TechIHP.cont_size)")], None, "not a symbol or arithmetic"),
    ([ROW.replace("TechIHP.cont_size", "TechIHP.cont_size +")], None, "does not parse"),
])
def test_bad_table_fails(copies, tmp_path, rows, package, message):
    table = write_table(tmp_path, rows) if package is None else write_table(tmp_path, rows, package)
    with pytest.raises(StudyError, match=message):
        study_of(copies, table).rows


def test_garbled_table_fails(copies, tmp_path):
    table = tmp_path / "table.toml"
    table.write_text(TABLE.read_text().replace('version = "2.0.1"', 'version = "2.0.1'))
    with pytest.raises(StudyError, match="not readable TOML"):
        study_of(copies, table)


def test_missing_table_fails(copies, tmp_path):
    with pytest.raises(StudyError, match="table.toml: file not found"):
        study_of(copies, tmp_path / "table.toml")


def test_other_version_fails():
    with pytest.raises(StudyError, match="ihp-gdsfactory 2.0.1 is installed, but the table was labelled on 2.0.2"):
        kitconst.installed_root("ihp-gdsfactory", "2.0.2")


def test_package_not_installed_fails():
    with pytest.raises(StudyError, match="nopackage is not installed"):
        kitconst.installed_root("nopackage", "2.0.1")


def test_unset_pdk_root_fails(copies, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(StudyError, match="PDK_ROOT is not set"):
        kitconst.Study(TABLE, copies.package)


def test_wrong_kit_folder_fails(tmp_path):
    with pytest.raises(StudyError, match="nokit/ihp-sg13g2: no such folder"):
        kitconst.kit_folder(str(tmp_path / "nokit"))


@pytest.mark.parametrize("text, value", [("0.07u", 7e-8), ("260.0", 260.0), ("1meg", 1e6), ("4.5e-6", 4.5e-6),
                                         ("10", 10.0), ("-2300e-6", -2.3e-3), ("1m", 1e-3)])
def test_spice_numbers(text, value):
    assert kitconst.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["u7", "", "1.2.3", "{rsh}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(StudyError, match="is not a number"):
        kitconst.spice_number(text)
