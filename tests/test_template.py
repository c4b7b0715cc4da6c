import re
import shutil
import tomllib
from pathlib import Path

import pytest

from zocal import template

ROOT = Path(__file__).resolve().parents[1]
SLICE_TEXT = (ROOT / "tech/slice.toml").read_text()
CASE_TEXT = (ROOT / "tests/cases/zc_latch_x1.toml").read_text()


def edited(folder, text, old, new, name):
    assert old in text, f"{old!r} is not in the original {name}"
    path = folder / name
    path.write_text(text.replace(old, new, 1))
    return path


def empty_or_absent(folder):
    return not folder.exists() or not any(folder.iterdir())


# the real template

def test_slice_loads():
    t = template.load()
    assert t.path == template.SLICE_FILE
    assert "zc_latch_x1" in t.edges


def test_height():
    assert template.load().height == 41.58


def test_usable_tracks_on_pitch():
    t = template.load()
    assert t.pitch == 0.84
    for index in range(t.first_usable, t.last_usable + 1):
        steps = (t.track_y(index) - 0.42) / 0.84
        assert steps == pytest.approx(round(steps), abs=1e-9), index


def test_named_tracks_on_pitch():
    t = template.load()
    for group in ("data", "clock", "T1", "T2", "T3"):
        for name in (group, group + "_N"):
            steps = (t.track(name) - 0.42) / 0.84
            assert steps == pytest.approx(round(steps), abs=1e-9), name


def test_unknown_track_name():
    with pytest.raises(template.TemplateError, match="no track named SPARE"):
        template.load().track("SPARE")


# broken templates

BROKEN_SLICES = [
    pytest.param("height = 41.58", 'height = "41.58"', "slice.height", id="garbled-height"),
    pytest.param("\npitch = 0.84\n", "\n", "missing key tracks.pitch", id="missing-pitch"),
    pytest.param("width_step = 0.48", "width_step = 0.48 um", "not valid TOML", id="broken-line"),
    pytest.param("separators = [22,", "separators = [36,", "track is assigned twice in track_map",
                 id="track-twice"),
    pytest.param("VEE_LOW = 11", "VEE_LOW = 10", "track_map uses a track that an HBT row blocks",
                 id="blocked-track"),
]


@pytest.mark.parametrize("old, new, problem", BROKEN_SLICES)
def test_broken_slice(tmp_path, old, new, problem):
    path = edited(tmp_path, SLICE_TEXT, old, new, "slice.toml")
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    assert str(path) in str(error.value)
    assert problem in str(error.value)


def test_broken_line_gives_its_number(tmp_path):
    path = edited(tmp_path, SLICE_TEXT, "width_step = 0.48", "width_step = 0.48 um", "slice.toml")
    line = SLICE_TEXT.splitlines().index("width_step = 0.48") + 1
    with pytest.raises(template.TemplateError, match=rf"line {line}\b"):
        template.load(path)


def test_missing_slice(tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    assert str(error.value) == f"{path}: file not found"


# case tables

def test_latch_case_loads():
    data = template.case("zc_latch_x1")
    assert data["cell"]["name"] == "zc_latch_x1"
    assert data["tail"]["nx"] == 2


BROKEN_CASES = [
    pytest.param("\nw = 1.2\n", "\n", "missing key load.w", id="missing-load-w"),
    pytest.param("nx = 2", "nx = 2.0", "tail.nx must be a whole number", id="float-tail-nx"),
    pytest.param('name = "zc_latch_x1"', 'name = "zc_dff_x1"', "cell.name is 'zc_dff_x1'", id="wrong-name"),
    pytest.param("v_re = 0.60", "v_re = [0.60]", "tail.v_re must be a number", id="garbled-v-re"),
]


@pytest.mark.parametrize("old, new, problem", BROKEN_CASES)
def test_broken_case(tmp_path, old, new, problem):
    path = edited(tmp_path, CASE_TEXT, old, new, "zc_latch_x1.toml")
    with pytest.raises(template.TemplateError) as error:
        template.case("zc_latch_x1", tmp_path)
    assert str(path) in str(error.value)
    assert problem in str(error.value)


def test_missing_case(tmp_path):
    with pytest.raises(template.TemplateError) as error:
        template.case("zc_latch_x1", tmp_path)
    assert str(error.value) == f"{tmp_path / 'zc_latch_x1.toml'}: file not found"


# build command line

def test_cli_broken_template(tmp_path, build_cli):
    path = edited(tmp_path, SLICE_TEXT, "height = 41.58", 'height = "41.58"', "slice.toml")
    out = tmp_path / "gds"
    result = build_cli("zc_latch_x1", "--out", out, "--template", path)
    assert result.returncode == 2
    assert str(path) in result.stderr
    assert "slice.height" in result.stderr
    assert empty_or_absent(out)


def test_cli_missing_template(tmp_path, build_cli):
    path = tmp_path / "absent.toml"
    out = tmp_path / "gds"
    result = build_cli("zc_latch_x1", "--out", out, "--template", path)
    assert result.returncode == 2
    assert f"{path}: file not found" in result.stderr
    assert empty_or_absent(out)


def test_cli_broken_cases(tmp_path, build_cli):
    cases = tmp_path / "cases"
    shutil.copytree(ROOT / "tests/cases", cases)
    path = edited(cases, CASE_TEXT, "\nw = 1.2\n", "\n", "zc_latch_x1.toml")
    out = tmp_path / "gds"
    result = build_cli("zc_latch_x1", "--out", out, "--cases", cases)
    assert result.returncode == 2
    assert str(path) in result.stderr
    assert "load.w" in result.stderr
    assert empty_or_absent(out)


def test_cli_unknown_cell(tmp_path, build_cli):
    out = tmp_path / "gds"
    result = build_cli("zc_nothing_x1", "--out", out)
    assert result.returncode == 2
    assert "zc_nothing_x1" in result.stderr
    assert empty_or_absent(out)


# every length on the 5 nm grid, the height in whole CoreSite rows

def with_value(folder, dotted, value):
    section, key = dotted.rsplit(".", 1)
    start = SLICE_TEXT.index(f"[{section}]\n")
    line = re.compile(rf"^{key} = .*$", re.M).search(SLICE_TEXT, start)
    path = folder / "slice.toml"
    path.write_text(SLICE_TEXT[:line.start()] + f"{key} = {value}" + SLICE_TEXT[line.end():])
    return path


def test_every_length_is_checked():
    data = tomllib.loads(SLICE_TEXT)
    lengths = [f"{section}.{key}" for section in ("slice", "tracks", "rails", "tap_strip", "rows")
               for key, value in data[section].items() if isinstance(value, float)]
    assert sorted(lengths) == sorted(template.LENGTHS.values())


@pytest.mark.parametrize("key", template.LENGTHS)
def test_length_off_grid(tmp_path, key):
    dotted = template.LENGTHS[key]
    value = round(getattr(template.load(), key) + 0.003, 3)
    path = with_value(tmp_path, dotted, value)
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    assert str(error.value) == f"{path}: {dotted} = {value:g} is off the 5 nm grid"


@pytest.mark.parametrize("key", [key for key in template.LENGTHS if key != "height"])
def test_length_one_grid_step_up(tmp_path, key):
    value = round(getattr(template.load(), key) + 0.005, 3)
    assert getattr(template.load(with_value(tmp_path, template.LENGTHS[key], value)), key) == value


def test_tap_centre_just_off_and_on_grid(tmp_path):
    with pytest.raises(template.TemplateError, match="tap_strip.centre = 1.003 is off the 5 nm grid"):
        template.load(with_value(tmp_path, "tap_strip.centre", 1.003))
    assert template.load(with_value(tmp_path, "tap_strip.centre", 1.005)).tap_centre == 1.005


@pytest.mark.parametrize("height", [41.6, 41.585, 41.575])
def test_height_between_rows(tmp_path, height):
    path = with_value(tmp_path, "slice.height", height)
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    assert f"slice.height = {height:g} is not a whole number of 3.78 um CoreSite rows" in str(error.value)
    assert str(path) in str(error.value)


def test_height_of_eleven_rows(tmp_path):
    assert template.load(with_value(tmp_path, "slice.height", 41.58)).height == 41.58
    assert 41.58 == pytest.approx(11 * template.CORE_ROW)


# unreadable files

def test_slice_not_utf8(tmp_path):
    path = tmp_path / "slice.toml"
    path.write_bytes(SLICE_TEXT.replace("# Zocal", "# Zocal \xe9", 1).encode("latin-1"))
    with pytest.raises(template.TemplateError) as error:
        template.load(path)
    assert str(error.value).startswith(f"{path}: not UTF-8 text")
    assert "\n" not in str(error.value)


def test_case_not_utf8(tmp_path):
    path = tmp_path / "zc_latch_x1.toml"
    path.write_bytes(b"\xff\xfe" + CASE_TEXT.encode())
    with pytest.raises(template.TemplateError, match="not UTF-8 text"):
        template.case("zc_latch_x1", tmp_path)


def test_slice_is_a_folder(tmp_path):
    with pytest.raises(template.TemplateError, match="cannot be read"):
        template.read_toml(tmp_path)


def test_cli_template_not_utf8(tmp_path, build_cli):
    path = tmp_path / "slice.toml"
    path.write_bytes(b"\xff" + SLICE_TEXT.encode())
    out = tmp_path / "gds"
    result = build_cli("zc_latch_x1", "--out", out, "--template", path)
    assert result.returncode == 2
    assert result.stderr.strip() == f"error: {path}: not UTF-8 text (byte 0 is 0xff)"
    assert empty_or_absent(out)
