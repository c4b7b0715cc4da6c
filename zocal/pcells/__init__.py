import klayout.db as db

from zocal import layout as draw
from zocal import pdk, template

LIBRARY = "Zocal"

# npn13G2 outline (Nx=1), in um about the device origin
RING_HALF_X = 3.15
RING_BOTTOM = -3.13
RING_TOP = 3.58
RING_BAR = 0.5
PSD_HALF_X = 3.35
PSD_BOTTOM = -3.33
PSD_TOP = 3.78
TRANS_HALF_X = 2.45
TRANS_BOTTOM = -2.43
TRANS_TOP = 2.88
EMITTER_PITCH = 1.85
EMITTER_HALF_Y = (-0.785, 0.77)
BASE_Y = -1.14
BASE_PIN_LEFT = -0.975
COLLECTOR_Y = 1.13
COLLECTOR_PIN_BOTTOM = 1.01

# rppd heads drawn by the kit: GatPoly runs 0.43 past each end of the body, and the head
# Metal1 is 0.30 long and stops 0.02 inside each side of the body
RPPD_HEAD = 0.43
RPPD_HEAD_METAL = 0.30
RPPD_HEAD_METAL_INSET = 0.02
# the kit's rsil heads are shorter, and both resistors draw EXTBlock 0.18 past the GatPoly of each head
RSIL_HEAD = 0.35
HEAD_BLOCK_END = 0.18

# npnG2.d2, SalBlock to TRANS; the kit's tech file does not carry it
NPNG2_D2_SPACE = 0.90

# the VEE-edge strip of the widest slice, a flip-flop of two latch cores, is one strip
TAP_STRIP_LONGEST = 160.0

# Metal2 emitter strap, reaching past the outer emitter centres
STRAP_WIDTH = 0.4
STRAP_REACH = 0.5
# least gap between the rings of a pair drawn apart
RING_GAP = 0.61
# gap between the GatPoly heads of the emitter resistor's units, whose EXTBlock then overlaps
SERIES_HEAD_GAP = 0.3
# right edge of the tail resistor's riser, a Metal1 gap left of the npn13G2 base pin
TAIL_RISER_TO_BASE_PIN = 0.225
TAIL_RISER_RIGHT = BASE_PIN_LEFT - TAIL_RISER_TO_BASE_PIN


class ParameterError(ValueError):
    pass


def require(condition, message):
    if not condition:
        raise ParameterError(message)


def ring_width(nx):
    return 2 * RING_HALF_X + (nx - 1) * EMITTER_PITCH


def shared_pitch(nx):
    """Pitch of two devices whose rings overlap by one ring bar."""
    return ring_width(nx) - RING_BAR


def block_overhang():
    """How far the kit's rppd draws SalBlock and EXTBlock past the sides of its body (Sal.c)."""
    return pdk.rule("Sal_c")


def rppd_length(w, l):
    """Head-to-head length of an rppd unit, GatPoly included."""
    return l + 2 * RPPD_HEAD


def least_load_spacing(device, w, l):
    """Least pitch of a load pair, where the EXTBlock of the two units' facing heads lies EXTB.b apart."""
    head = RPPD_HEAD if device == "rppd" else RSIL_HEAD
    return round(l + 2 * (head + HEAD_BLOCK_END) + pdk.rule("EXTB_b"), 6)


class DiffPair(db.PCellDeclarationHelper):
    """Two npn13G2 side by side, emitters strapped on Metal2."""

    def __init__(self):
        super().__init__()
        self.param("nx", self.TypeInt, "Emitters per device", default=1)
        self.param("spacing", self.TypeDouble, "Device pitch (um)", default=5.8)

    def check_params(self, nx, spacing):
        require(isinstance(nx, int) and 1 <= nx <= 4, f"diff pair nx must be 1 to 4, not {nx}")
        shared = shared_pitch(nx)
        require(spacing >= shared - 1e-9,
                f"diff pair spacing {spacing} um is below {shared:.3f} um, where the rings would cover a TRANS")
        require(spacing <= 40, f"diff pair spacing {spacing} um is above 40 um")
        require(template.on_grid(spacing), f"diff pair spacing {spacing} um is off the 5 nm grid")
        gap = spacing - ring_width(nx)
        require(abs(spacing - shared) < 1e-9 or gap >= RING_GAP - 1e-9,
                f"diff pair spacing {spacing} um neither shares the rings ({shared:.3f} um) "
                f"nor clears them by {RING_GAP} um")

    def produce_impl(self):
        self.check_params(self.nx, self.spacing)
        draw_pair(self.layout, self.cell, self.nx, self.spacing)


def draw_pair(layout, cell, nx, spacing):
    device = draw.npn(layout, nx)
    paint = draw.Drawing(cell)
    span = (nx - 1) * EMITTER_PITCH
    for x in (0.0, spacing):
        paint.place(device, x, 0.0)
    paint.hwire("Metal2", -STRAP_REACH, spacing + span + STRAP_REACH, 0.0, STRAP_WIDTH)
    if spacing > shared_pitch(nx) + 1e-9:
        # separate rings: join the pSD so that no pSD gap falls below pSD.b
        paint.rect("pSD", span + PSD_HALF_X, PSD_BOTTOM, spacing - PSD_HALF_X, PSD_TOP)


class LoadPair(db.PCellDeclarationHelper):
    """Two equal poly resistors lying along x, heads left and right."""

    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Resistor (rppd or rsil)", default="rppd")
        self.param("w", self.TypeDouble, "Width (um)", default=1.2)
        self.param("l", self.TypeDouble, "Length (um)", default=1.12)
        self.param("spacing", self.TypeDouble, "Unit pitch (um)", default=5.8)

    def check_params(self, device, w, l, spacing):
        limits = {"rppd": (0.5, 2.4, 0.5, 4.0), "rsil": (0.5, 1.0, 0.5, 4.0)}
        require(device in limits, f"load device must be rppd or rsil, not {device!r}")
        w_min, w_max, l_min, l_max = limits[device]
        require(w_min - 1e-9 <= w <= w_max + 1e-9, f"{device} load w {w} um is outside {w_min} to {w_max} um")
        require(l_min - 1e-9 <= l <= l_max + 1e-9, f"{device} load l {l} um is outside {l_min} to {l_max} um")
        require(template.on_grid(w) and template.on_grid(l), "load w and l must lie on the 5 nm grid")
        least = least_load_spacing(device, w, l)
        require(spacing >= least - 1e-9, f"load spacing {spacing} um is below {least:.3f} um")
        require(template.on_grid(spacing), f"load spacing {spacing} um is off the 5 nm grid")

    def produce_impl(self):
        self.check_params(self.device, self.w, self.l, self.spacing)
        unit = resistor(self.layout, self.device, self.w, self.l)
        paint = draw.Drawing(self.cell)
        for x in (0.0, self.spacing):
            place_resistor(paint, unit, x, 0.0, self.w, self.l)


def resistor(layout, device, w, l):
    if device == "rppd":
        return draw.rppd(layout, w, l)
    return draw.rsil(layout, w, l)


def place_resistor(paint, unit, x, y, w, l):
    """A unit lying along x, body centred on (x, y); returns its head x ranges (left, right)."""
    # the kit draws the body from (0, 0) to (w, l); R90 turns it to run along x
    trans = db.Trans(1, False, draw.um(x + l / 2), draw.um(y - w / 2))
    paint.cell.insert(db.CellInstArray(unit.cell_index(), trans))
    frame = trans.to_dtype(unit.layout().dbu)
    heads = sorted((box.transformed(frame) for box in draw.pin_boxes(unit, "Metal1")), key=lambda item: item.left)
    return (heads[0].left, heads[0].right), (heads[-1].left, heads[-1].right)


class TailSource(db.PCellDeclarationHelper):
    """Tail npn13G2 over its emitter resistor, drawn as load units in series."""

    def __init__(self):
        super().__init__()
        self.param("nx", self.TypeInt, "Tail emitters", default=1)
        self.param("w", self.TypeDouble, "Unit width (um)", default=1.2)
        self.param("l", self.TypeDouble, "Unit length (um)", default=1.12)
        self.param("units", self.TypeInt, "Units in series", default=2)

    def check_params(self, nx, w, l, units):
        require(isinstance(nx, int) and 1 <= nx <= 4, f"tail nx must be 1 to 4, not {nx}")
        require(1.1 - 1e-9 <= w <= 2.4 + 1e-9, f"tail unit w {w} um is outside 1.1 to 2.4 um")
        require(0.5 - 1e-9 <= l <= 4.0 + 1e-9, f"tail unit l {l} um is outside 0.5 to 4.0 um")
        require(units == 2, f"the emitter resistor is two load units in series, not {units}")
        require(template.on_grid(w) and template.on_grid(l), "tail unit w and l must lie on the 5 nm grid")

    def produce_impl(self):
        self.check_params(self.nx, self.w, self.l, self.units)
        draw_tail(self.layout, self.cell, self.nx, self.w, self.l, self.units)


def tail_geometry(nx, w, l, units):
    """Centres of the emitter resistor's units, their y and pitch, from the HBT origin, in um."""
    unit_length = rppd_length(w, l)
    pitch = unit_length + SERIES_HEAD_GAP
    # SalBlock must clear TRANS by npnG2.d2, and EXTBlock the ring's pSD by EXTB.c
    overhang = block_overhang()
    top = min(TRANS_BOTTOM - NPNG2_D2_SPACE - overhang, PSD_BOTTOM - pdk.rule("EXTB_c") - overhang)
    centre_y = top - w / 2
    # the free head rises to the emitter left of the base pin, so the resistor starts there
    first = TAIL_RISER_RIGHT - RPPD_HEAD_METAL + unit_length / 2
    return [first + pitch * index for index in range(units)], centre_y, pitch


def draw_tail(layout, cell, nx, w, l, units):
    paint = draw.Drawing(cell)
    paint.place(draw.npn(layout, nx), 0.0, 0.0)
    unit = draw.rppd(layout, w, l)
    centres, y, pitch = tail_geometry(nx, w, l, units)
    heads = [place_resistor(paint, unit, x, y, w, l) for x in centres]
    body = (y - w / 2 + RPPD_HEAD_METAL_INSET, y + w / 2 - RPPD_HEAD_METAL_INSET)

    # series joints on Metal1
    for (_, right), (left, _) in zip(heads, heads[1:]):
        paint.rect("Metal1", right[0], body[0], left[1], body[1])

    # the first unit's free head rises to the emitter, clear of the base pin
    riser = heads[0][0]
    paint.rect("Metal1", riser[0], body[0], riser[1], STRAP_WIDTH / 2)
    middle = (riser[0] + riser[1]) / 2
    paint.via("Metal1", "Metal2", middle, 0.0, (RPPD_HEAD_METAL, draw.PAD), (draw.PAD, draw.VIA_LANDING))
    paint.hwire("Metal2", middle, 0.0, 0.0, STRAP_WIDTH)


def tail_ground_head(nx, w, l, units):
    centres, y, _ = tail_geometry(nx, w, l, units)
    half = l / 2
    right = centres[-1] + half + RPPD_HEAD
    return right - RPPD_HEAD_METAL, right, y - w / 2 + RPPD_HEAD_METAL_INSET


class TapStrip(db.PCellDeclarationHelper):
    """A ptap1 strip with its Metal1."""

    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length (um)", default=10.0)
        self.param("width", self.TypeDouble, "Width (um)", default=0.78)
        self.param("vertical", self.TypeBoolean, "Runs along y", default=True)

    def check_params(self, length, width, vertical):
        require(2.0 - 1e-9 <= length <= TAP_STRIP_LONGEST + 1e-9, f"tap strip length {length} um is outside 2 to {TAP_STRIP_LONGEST:g} um")
        require(0.78 - 1e-9 <= width <= 2.0 + 1e-9, f"tap strip width {width} um is outside 0.78 to 2.0 um")
        require(template.on_grid(length) and template.on_grid(width), "tap strip length and width must lie on the 5 nm grid")

    def produce_impl(self):
        self.check_params(self.length, self.width, self.vertical)
        if self.vertical:
            device = draw.ptap(self.layout, self.width, self.length)
        else:
            device = draw.ptap(self.layout, self.length, self.width)
        draw.Drawing(self.cell).place(device, 0.0, 0.0)


class ZocalLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "Zocal CML primitives"
        self.layout().register_pcell("DiffPair", DiffPair())
        self.layout().register_pcell("LoadPair", LoadPair())
        self.layout().register_pcell("TailSource", TailSource())
        self.layout().register_pcell("TapStrip", TapStrip())
        from zocal.pcells.follower import EmitterFollower
        self.layout().register_pcell("EmitterFollower", EmitterFollower())
        from zocal.pcells.end_cap import EndCap
        self.layout().register_pcell("EndCap", EndCap())
        self.register(LIBRARY)


_library = None


def library():
    global _library
    if _library is None:
        pdk.load_pcells()
        _library = ZocalLibrary()
    return _library


def declaration(primitive):
    found = library().layout().pcell_declaration(primitive)
    if found is None:
        raise ParameterError(f"the {LIBRARY} library has no primitive {primitive}")
    return found


def complete(primitive, params):
    """Every parameter of a primitive in declared order, with the defaults of those not given."""
    declared = declaration(primitive).get_parameters()
    unknown = sorted(set(params) - {item.name for item in declared})
    require(not unknown, f"{primitive} has no parameter {', '.join(unknown)}")
    return {item.name: params.get(item.name, item.default) for item in declared}


def variant_name(primitive, params):
    """The cell name of a variant, from the primitive and every one of its parameters."""
    return draw.variant_name(f"zc_{primitive.lower()}", complete(primitive, params))


def variant(layout, primitive, params):
    """A static copy of a Zocal PCell variant in the given layout, named by variant_name."""
    full = complete(primitive, params)
    name = draw.variant_name(f"zc_{primitive.lower()}", full)
    record = {"primitive": primitive, "params": full}
    existing = draw.claimed(layout, name, record)
    if existing is not None:
        return existing
    declaration(primitive).check_params(**full)
    proxy = layout.create_cell(primitive, LIBRARY, full)
    index = layout.convert_cell_to_static(proxy.cell_index())
    static = layout.cell(index)
    static.name = name
    if proxy.cell_index() != index:
        layout.delete_cell(proxy.cell_index())
    draw.make_static(layout)
    draw.keep_record(static, record)
    return static
