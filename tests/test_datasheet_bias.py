import csv
import dataclasses
import itertools

import pytest

from zocal import template
from zocal.characterise import datasheet

CORNERS = ["tt", "ss", "ff"]
ENTRY = {"name": "zc_bias", "ports": "VBIAS VCC VEE", "verilog": "", "bench": "bias_dc",
         "reason": "it holds no logic: a bias reference"}
CASE = {"cell": {"name": "zc_bias", "function": "bias reference with start-up"}}
DIRECTIONS = {"VBIAS": "output", "VCC": "inout", "VEE": "inout"}
V_RE = {"name": "bias_v_re", "figure": "bias_dc.v_re_x1_v", "min": 0.56, "max": 0.64, "unit": "V", "cell": "zc_bias",
        "at": {"temp": [-40, 27, 125], "vdd": [3.135, 3.3, 3.465]}, "about": "V_RE of an x1 tail"}
STARTUP = {"name": "bias_startup", "figure": "bias_startup.v_re_at_2v45_v", "min": 0.56, "unit": "V",
           "cell": "zc_bias", "corners": ["ff"], "at": {"temp": [125], "ramp": ["1u", "100n"]}}
SUPPLY = {"name": "bias_supply", "figure": "bias_dc.supply_ma", "unit": "mA", "cell": "zc_bias", "stretch": True,
          "at": {"temp": [-40, 27, 125]}}
LEF = """\
MACRO zc_bias
  PIN VEE
    DIRECTION INOUT ;
    USE GROUND ;
  END VEE
  PIN VCC
    DIRECTION INOUT ;
    USE POWER ;
  END VCC
  PIN VBIAS
    DIRECTION OUTPUT ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 36.600 0.600 37.000 ;
    END
  END VBIAS
END zc_bias
"""


@pytest.fixture
def slice_template():
    loaded = template.load()
    return dataclasses.replace(loaded, edges={**loaded.edges, "zc_bias": loaded.edges["zc_slice_empty"]})


def points(row):
    at = row.get("at", {})
    combos = list(itertools.product(*([(key, value) for value in values] for key, values in sorted(at.items()))))
    return [" ".join([corner, *(f"{key}={value}" for key, value in combo)])
            for corner in row.get("corners", CORNERS) for combo in combos] if at else list(row.get("corners", CORNERS))


def table(rows, start=0.58, step=0.001, netlist="layout"):
    values = {}
    for row in rows:
        for index, where in enumerate(points(row)):
            values[(row["name"], where)] = (start + index * step, row["unit"], netlist)
    return values


def page(values, rows=(V_RE, STARTUP, SUPPLY), slice_template=None):
    return datasheet.bench_sheet("zc_bias", ENTRY, CASE, list(rows), CORNERS, values, "abc1234", slice_template,
                                 DIRECTIONS)


def line_of(text, row):
    found = [line for line in text.splitlines() if line.startswith(f"| `{row}` |")]
    assert len(found) == 1, f"no single line for {row}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_pins_without_liberty(slice_template):
    text = page(table([V_RE, STARTUP, SUPPLY]), slice_template=slice_template)
    assert "| VBIAS | output | bias | VBIAS, left and right |" in text
    assert "| VCC | supply | 3.3 V | rail |" in text and "| VEE | supply | 0 V, substrate | rail |" in text
    assert "capacitance" not in text and "Liberty at" not in text
    assert text.startswith("<!-- written by python -m zocal.characterise.datasheet")
    assert "bias reference with start-up." in text and "commit abc1234" in text


def test_every_row_over_all_of_its_points(slice_template):
    text = page(table([V_RE, STARTUP, SUPPLY]), slice_template=slice_template)
    assert line_of(text, "bias_v_re") == ["`bias_v_re`", "V_RE of an x1 tail", "V", "0.56 to 0.64", "0.58",
                                          "tt temp=-40 vdd=3.135", "0.606", "ff temp=125 vdd=3.465", "27"]
    assert line_of(text, "bias_startup")[3:] == ["at least 0.56", "0.58", "ff ramp=1u temp=125", "0.581",
                                                 "ff ramp=100n temp=125", "2"]
    assert line_of(text, "bias_supply")[1:4] == ["bias_supply", "mA", "reported"]


def test_least_and_greatest_in_both_orders(slice_template):
    rising = page(table([STARTUP], step=0.01), rows=[STARTUP], slice_template=slice_template)
    falling = page(table([STARTUP], start=0.60, step=-0.01), rows=[STARTUP], slice_template=slice_template)
    assert line_of(rising, "bias_startup")[4:8] == ["0.58", "ff ramp=1u temp=125", "0.59", "ff ramp=100n temp=125"]
    assert line_of(falling, "bias_startup")[4:8] == ["0.59", "ff ramp=100n temp=125", "0.6", "ff ramp=1u temp=125"]


@pytest.mark.parametrize("row,text", [
    ({"min": 0.56, "max": 0.64}, "0.56 to 0.64"),
    ({"min": 0.56}, "at least 0.56"),
    ({"max": 1.4}, "at most 1.4"),
    ({}, "reported"),
    ({"max": 0.4, "stretch": True}, "at most 0.4, reported"),
])
def test_bound_text(row, text):
    assert datasheet.bound_text(row) == text


# a figure that is missing, unextracted or not a number stops the page

def test_missing_point(slice_template):
    values = table([V_RE, STARTUP, SUPPLY])
    del values[("bias_v_re", "ss temp=27 vdd=3.3")]
    with pytest.raises(datasheet.DatasheetError, match="26 points of bias_v_re, the row sets 27"):
        page(values, slice_template=slice_template)


def test_missing_row(slice_template):
    with pytest.raises(datasheet.DatasheetError, match="no bias_supply"):
        page(table([V_RE, STARTUP]), slice_template=slice_template)


def test_schematic_figure(slice_template):
    values = table([V_RE, STARTUP, SUPPLY])
    values[("bias_startup", "ff ramp=100n temp=125")] = (0.577, "V", "schematic")
    with pytest.raises(datasheet.DatasheetError, match="bias_startup at ff ramp=100n temp=125 was not measured after"):
        page(values, slice_template=slice_template)


def test_value_that_is_not_finite(slice_template):
    values = table([V_RE, STARTUP, SUPPLY])
    values[("bias_supply", "tt temp=27")] = (float("nan"), "mA", "layout")
    with pytest.raises(datasheet.DatasheetError, match="not finite"):
        page(values, slice_template=slice_template)


def test_pin_missing_from_the_lef(slice_template):
    with pytest.raises(datasheet.DatasheetError, match="VBIAS is not a pin of the LEF"):
        datasheet.bench_sheet("zc_bias", ENTRY, CASE, [V_RE], CORNERS, table([V_RE]), "x", slice_template,
                              {"VCC": "inout"})


def test_cell_without_a_function(slice_template):
    with pytest.raises(datasheet.DatasheetError, match="no \\[cell\\] function"):
        datasheet.bench_sheet("zc_bias", ENTRY, {"cell": {"name": "zc_bias"}}, [V_RE], CORNERS, table([V_RE]), "x",
                              slice_template, DIRECTIONS)


# LEF directions

def test_lef_directions(tmp_path):
    path = tmp_path / "zc_bias.lef"
    path.write_text(LEF)
    assert datasheet.lef_directions(path) == DIRECTIONS


@pytest.mark.parametrize("text,message", [
    (LEF.replace("    DIRECTION OUTPUT ;\n", ""), "pin VBIAS has no DIRECTION"),
    ("MACRO zc_bias\nEND zc_bias\n", "no PIN"),
    (None, "no LEF abstract"),
])
def test_unreadable_lef(tmp_path, text, message):
    path = tmp_path / "zc_bias.lef"
    if text is not None:
        path.write_text(text)
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.lef_directions(path)


# the command line needs no Liberty file for such a cell

def write_values(path, values):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        for (row, where), (value, unit, netlist) in values.items():
            writer.writerow([row, where, value, unit, netlist])
    return path


def config_file(path, rows):
    lines = ['include = ["signoff/zocal.limits.toml"]', "", "[[cell]]"]
    lines += [f'{key} = "{value}"' for key, value in ENTRY.items()]
    for row in rows:
        lines += ["", "[[spec]]"]
        for key, value in row.items():
            if isinstance(value, dict):
                inner = ", ".join(f"{name} = {items!r}".replace("'", '"') for name, items in value.items())
                lines.append(f"{key} = {{ {inner} }}")
            elif isinstance(value, bool):
                lines.append(f"{key} = {'true' if value else 'false'}")
            else:
                lines.append(f"{key} = {value!r}".replace("'", '"'))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def bias_case(tmp_path, monkeypatch, slice_template):
    cases = tmp_path / "cases"
    cases.mkdir()
    (cases / "zc_bias.toml").write_text('[cell]\nname = "zc_bias"\nfunction = "bias reference with start-up"\n')
    monkeypatch.setattr(datasheet.template, "CASES", cases)
    monkeypatch.setattr(datasheet.template, "load", lambda *args: slice_template)
    (tmp_path / "zc_bias.lef").write_text(LEF)
    return tmp_path


def run(folder, rows, values):
    return datasheet.main(["zc_bias", "--values", str(write_values(folder / "values.csv", values)),
                           "--config", str(config_file(folder / "bias.toml", rows)), "--lib", str(folder / "nolib"),
                           "--lef", str(folder), "--out", str(folder / "out"), "--revision", "abc1234"])


def test_page_from_the_command_line(bias_case):
    assert run(bias_case, [V_RE, STARTUP, SUPPLY], table([V_RE, STARTUP, SUPPLY])) == 0
    text = (bias_case / "out/zc_bias.md").read_text()
    assert "| VBIAS | output | bias | VBIAS, left and right |" in text
    assert line_of(text, "bias_v_re")[-1] == "27"


def test_cell_with_no_rows_fails(bias_case, capsys):
    assert run(bias_case, [], table([V_RE])) == 2
    assert "no [[spec]] row names the cell zc_bias" in capsys.readouterr().err


def test_missing_lef_fails(bias_case, capsys):
    (bias_case / "zc_bias.lef").unlink()
    assert run(bias_case, [V_RE], table([V_RE])) == 2
    assert "no LEF abstract" in capsys.readouterr().err
