import math
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SLICE_FILE = ROOT / "tech/slice.toml"
CASES = ROOT / "tests/cases"
GRID = 0.005
# height of the kit's CoreSite, one standard-cell row
CORE_ROW = 3.78
# Mn.b, the least space from a track to a rail strap
METAL_SPACE = 0.21

# every length of the template, each on the 5 nm grid
LENGTHS = {
    "height": "slice.height",
    "width_step": "slice.width_step",
    "keepout": "slice.edge_keepout",
    "pitch": "tracks.pitch",
    "track_width": "tracks.width",
    "first_centre": "tracks.first_centre",
    "metal1_width": "rails.metal1_width",
    "strap_width": "rails.strap_width",
    "rail_via_pitch": "rails.via_pitch",
    "tap_width": "tap_strip.width",
    "tap_centre": "tap_strip.centre",
    "tap_inset": "tap_strip.edge_inset",
    "row_lower": "rows.lower",
    "row_upper": "rows.upper",
    "hbt_pitch": "rows.hbt_pitch",
    "tap_column_width": "rows.tap_column_width",
    "tap_to_ring": "rows.tap_to_ring",
}


class TemplateError(ValueError):
    pass


def read_toml(path):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise TemplateError(f"{path}: file not found") from None
    except OSError as error:
        raise TemplateError(f"{path}: cannot be read ({error.strerror})") from None
    except UnicodeDecodeError as error:
        byte = error.object[error.start]
        raise TemplateError(f"{path}: not UTF-8 text (byte {error.start} is 0x{byte:02x})") from None
    except tomllib.TOMLDecodeError as error:
        raise TemplateError(f"{path}: not valid TOML ({error})") from None


def _get(table, dotted, path, kind=float, positive=True):
    value = table
    for part in dotted.split("."):
        if not isinstance(value, dict) or part not in value:
            raise TemplateError(f"{path}: missing key {dotted}")
        value = value[part]
    if kind is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{path}: {dotted} must be a number, not {value!r}")
        if positive and value <= 0:
            raise TemplateError(f"{path}: {dotted} must be positive, not {value}")
        value = float(value)
    elif kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise TemplateError(f"{path}: {dotted} must be a whole number, not {value!r}")
    elif not isinstance(value, kind):
        raise TemplateError(f"{path}: {dotted} has the wrong type ({type(value).__name__})")
    return value


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


@dataclass(frozen=True)
class Template:
    path: Path
    height: float
    width_step: float
    keepout: float
    track_layer: str
    pitch: float
    track_width: float
    first_centre: float
    first_usable: int
    last_usable: int
    metal1_width: float
    strap_layers: tuple
    strap_width: float
    rail_via_pitch: float
    rail_via_rows: int
    tap_width: float
    tap_centre: float
    tap_inset: float
    row_lower: float
    row_upper: float
    hbt_pitch: float
    tap_column_width: float
    tap_to_ring: float
    tracks: dict
    separators: tuple
    local: tuple
    classes: dict
    edges: dict

    def track_y(self, index):
        return round(self.first_centre + index * self.pitch, 6)

    def track(self, name):
        """Centre y of a named track; a pair name gives (P, N)."""
        if name.endswith("_N") and name[:-2] in self.tracks and isinstance(self.tracks[name[:-2]], tuple):
            return self.track_y(self.tracks[name[:-2]][1])
        if name not in self.tracks:
            raise TemplateError(f"{self.path}: no track named {name}")
        value = self.tracks[name]
        if isinstance(value, tuple):
            return self.track_y(value[0])
        return self.track_y(value)

    def width_for(self, content):
        return round(math.ceil(round(content / self.width_step, 6)) * self.width_step, 6)


@lru_cache(maxsize=None)
def load(path=SLICE_FILE):
    path = Path(path)
    data = read_toml(path)
    tracks = {}
    for key in ("VEE_LOW", "VBIAS", "VEE_HIGH"):
        tracks[key] = _get(data, f"track_map.{key}", path, int)
    for key in ("data", "clock", "T1", "T2", "T3"):
        pair = _get(data, f"track_map.{key}", path, list)
        if len(pair) != 2 or not all(isinstance(item, int) and not isinstance(item, bool) for item in pair):
            raise TemplateError(f"{path}: track_map.{key} must be two track numbers")
        if pair[0] != pair[1] + 1:
            raise TemplateError(f"{path}: track_map.{key} must put P on the track just above N")
        tracks[key] = tuple(pair)
    template = Template(
        path=path,
        height=_get(data, "slice.height", path),
        width_step=_get(data, "slice.width_step", path),
        keepout=_get(data, "slice.edge_keepout", path),
        track_layer=_get(data, "tracks.layer", path, str),
        pitch=_get(data, "tracks.pitch", path),
        track_width=_get(data, "tracks.width", path),
        first_centre=_get(data, "tracks.first_centre", path),
        first_usable=_get(data, "tracks.first_usable", path, int),
        last_usable=_get(data, "tracks.last_usable", path, int),
        metal1_width=_get(data, "rails.metal1_width", path),
        strap_layers=tuple(_get(data, "rails.strap_layers", path, list)),
        strap_width=_get(data, "rails.strap_width", path),
        rail_via_pitch=_get(data, "rails.via_pitch", path),
        rail_via_rows=_get(data, "rails.via_rows", path, int),
        tap_width=_get(data, "tap_strip.width", path),
        tap_centre=_get(data, "tap_strip.centre", path),
        tap_inset=_get(data, "tap_strip.edge_inset", path),
        row_lower=_get(data, "rows.lower", path),
        row_upper=_get(data, "rows.upper", path),
        hbt_pitch=_get(data, "rows.hbt_pitch", path),
        tap_column_width=_get(data, "rows.tap_column_width", path),
        tap_to_ring=_get(data, "rows.tap_to_ring", path),
        tracks=tracks,
        separators=tuple(_get(data, "track_map.separators", path, list)),
        local=tuple(_get(data, "track_map.local", path, list)),
        classes=dict(_get(data, "track_map.classes", path, dict)),
        edges=dict(data.get("edges", {})),
    )
    _validate(template, data)
    return template


def _validate(template, data):
    path = template.path
    for key, dotted in LENGTHS.items():
        if not on_grid(getattr(template, key)):
            raise TemplateError(f"{path}: {dotted} = {getattr(template, key):g} is off the 5 nm grid")
    rows = template.height / CORE_ROW
    if abs(rows - round(rows)) > 1e-6:
        raise TemplateError(f"{path}: slice.height = {template.height:g} is not a whole number of "
                            f"{CORE_ROW} um CoreSite rows ({rows:.3f})")
    used = []
    for value in template.tracks.values():
        used += list(value) if isinstance(value, tuple) else [value]
    used += list(template.separators) + list(template.local)
    if len(used) != len(set(used)):
        raise TemplateError(f"{path}: a track is assigned twice in track_map")
    for index in used:
        if not template.first_usable <= index <= template.last_usable:
            raise TemplateError(f"{path}: track {index} lies outside the usable tracks")
    blocked = set(data["rows"].get("blocked_lower", [])) | set(data["rows"].get("blocked_upper", []))
    if blocked & set(used):
        raise TemplateError(f"{path}: track_map uses a track that an HBT row blocks")
    half = template.track_width / 2
    if template.track_y(template.last_usable) + half + METAL_SPACE > template.height - template.strap_width:
        raise TemplateError(f"{path}: the last usable track is too close to the VCC rail")
    if template.track_y(template.first_usable) - half - METAL_SPACE < template.strap_width:
        raise TemplateError(f"{path}: the first usable track is too close to the VEE rail")
    for cell, sides in template.edges.items():
        for side in ("left", "right"):
            if side not in sides:
                raise TemplateError(f"{path}: edges.{cell} has no {side} side")
            for group in ("data", "clock", "T1", "T2", "T3", "VBIAS"):
                if group not in sides[side]:
                    raise TemplateError(f"{path}: edges.{cell}.{side} has no entry for {group}")


TAIL_CELL = {"load.device": str, "load.w": float, "load.l": float, "tail.v_re": float, "cell.nx": int, "tail.nx": int,
             "tail.emitter_units": int}


def case(name, folder=CASES, required=None):
    """A cell's parameter table; required maps dotted keys to float or int (default: a cell with a tail)."""
    path = Path(folder) / f"{name}.toml"
    data = read_toml(path)
    _get(data, "cell.name", path, str)
    if data["cell"]["name"] != name:
        raise TemplateError(f"{path}: cell.name is {data['cell']['name']!r}, not {name!r}")
    for key, kind in (TAIL_CELL if required is None else required).items():
        _get(data, key, path, kind)
    return data
