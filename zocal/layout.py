import re

import klayout.db as db

from zocal import pdk

VIAS = {("Metal1", "Metal2"): "Via1", ("Metal2", "Metal3"): "Via2", ("Metal3", "Metal4"): "Via3",
        ("Metal4", "Metal5"): "Via4"}
# V1.a and Vn.a, the size of Via1 to Via4
VIA_SIZE = 0.19
# V1.c1, Vn.c1 and Mn.c1, endcap enclosure of a via by the metal below or above
VIA_ENDCAP = 0.05
# metal that holds a via with the endcap enclosure on both sides
VIA_LANDING = VIA_SIZE + 2 * VIA_ENDCAP
# pad that holds a via with the endcap enclosure on all four sides and meets Mn.d
PAD = 0.39
RECORD = "zocal_variant"


class VariantError(ValueError):
    pass


def um(value):
    return int(round(value / pdk.DBU))


def box(x1, y1, x2, y2):
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


class Drawing:
    """Shapes on named kit layers in one klayout cell."""

    def __init__(self, cell):
        self.cell = cell
        self.layout = cell.layout()

    def index(self, name, purpose="drawing"):
        number, datatype = pdk.layer(name, purpose)
        return self.layout.layer(number, datatype)

    def rect(self, name, x1, y1, x2, y2, purpose="drawing"):
        self.cell.shapes(self.index(name, purpose)).insert(box(x1, y1, x2, y2))

    def hwire(self, name, x1, x2, y, width):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, lower, upper, x, y, lower_pad=(PAD, PAD), upper_pad=(PAD, PAD)):
        cut = VIAS[(lower, upper)]
        half = VIA_SIZE / 2
        self.rect(cut, x - half, y - half, x + half, y + half)
        if lower_pad:
            self.rect(lower, x - lower_pad[0] / 2, y - lower_pad[1] / 2, x + lower_pad[0] / 2, y + lower_pad[1] / 2)
        if upper_pad:
            self.rect(upper, x - upper_pad[0] / 2, y - upper_pad[1] / 2, x + upper_pad[0] / 2, y + upper_pad[1] / 2)

    def pin(self, name, metal, x1, y1, x2, y2, at=None):
        self.rect(metal, x1, y1, x2, y2)
        self.rect(metal, x1, y1, x2, y2, "pin")
        x, y = at if at else ((x1 + x2) / 2, (y1 + y2) / 2)
        # the text goes on the pin purpose, which Magic reads as a port
        self.cell.shapes(self.index(metal, "pin")).insert(db.Text(name, db.Trans(um(x), um(y))))

    def label(self, name, metal, x, y):
        self.cell.shapes(self.index(metal, "text")).insert(db.Text(name, db.Trans(um(x), um(y))))

    def place(self, child, x, y, rotation=0):
        trans = db.Trans(rotation // 90, False, um(x), um(y))
        return self.cell.insert(db.CellInstArray(child.cell_index(), trans))


def readable(value):
    """A number as part of a cell name: 5.8 gives 5p8, -0.2 gives m0p2."""
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return text.replace(".", "p").replace("-", "m")


def name_part(value):
    if isinstance(value, bool):
        return "1" if value else "0"
    if isinstance(value, (int, float)):
        return readable(value)
    if isinstance(value, str) and re.fullmatch(r"[A-Za-z0-9]+", value):
        return value
    raise VariantError(f"{value!r} cannot be part of a cell name")


def variant_name(base, params):
    """The cell name of a variant: its base name, then every parameter as key and value."""
    name = "_".join([base] + [f"{key.lower()}{name_part(value)}" for key, value in params.items()])
    if not re.fullmatch(r"[A-Za-z0-9_]+", name):
        raise VariantError(f"cell name {name!r} must be plain letters, digits and underscores")
    return name


def claimed(layout, name, record):
    """The cell of that name if it was made from the same record, None if the name is free."""
    cell = layout.cell(name)
    if cell is None:
        return None
    found = cell.meta_info_value(RECORD)
    if found != record:
        made = "by hand" if found is None else f"from {found}"
        raise VariantError(f"cell name {name} is taken by a cell made {made}, not from {record}")
    return cell


def keep_record(cell, record):
    # not persisted, so the record never reaches a written GDS
    cell.add_meta_info(db.LayoutMetaInfo(RECORD, record, None, False))


def kit_device(layout, device, params):
    """A static copy of a kit PCell variant, named from the device and its parameters; whole numbers pass
    as they are and lengths, as floats in um, gain their unit."""
    name = variant_name(device, params)
    record = {"primitive": device, "params": dict(params)}
    existing = claimed(layout, name, record)
    if existing is not None:
        return existing
    pdk.kit_library()
    kit_params = {key: value if isinstance(value, int) else f"{value:g}u" for key, value in params.items()}
    variant = layout.create_cell(device, "SG13_dev", kit_params)
    if variant is None:
        raise pdk.KitError(f"the kit has no PCell {device}")
    index = layout.convert_cell_to_static(variant.cell_index())
    static = layout.cell(index)
    static.name = name
    if variant.cell_index() != index:
        layout.delete_cell(variant.cell_index())
    keep_record(static, record)
    return static


def npn(layout, nx):
    return kit_device(layout, "npn13G2", {"Nx": int(nx)})


def rppd(layout, w, l):
    return kit_device(layout, "rppd", {"w": float(w), "l": float(l)})


def rsil(layout, w, l):
    return kit_device(layout, "rsil", {"w": float(w), "l": float(l)})


def ptap(layout, w, l):
    return kit_device(layout, "ptap1", {"w": float(w), "l": float(l)})


def ntap(layout, w, l):
    return kit_device(layout, "ntap1", {"w": float(w), "l": float(l)})


def pmos_hv(layout, w, l, ng):
    """The kit's thick-oxide PMOS; w is the total width over all ng fingers."""
    return kit_device(layout, "pmosHV", {"w": float(w), "l": float(l), "ng": int(ng)})


def pin_boxes(cell, layer):
    """Pin boxes of a child cell on a kit pin layer, in um, in the child's frame."""
    layout = cell.layout()
    index = layout.layer(*pdk.layer(layer, "pin"))
    return [shape.dbbox() for shape in cell.shapes(index).each()]


def make_static(layout):
    """Turn every library proxy left in a layout into a static cell of the same readable name."""
    for proxy in [cell for cell in layout.each_cell() if cell.is_proxy()]:
        name = proxy.name.split("$")[0]
        library = proxy.library()
        record = None if library is None else library.layout().cell(proxy.library_cell_index()).meta_info_value(RECORD)
        twins = [cell for cell in layout.each_cell() if cell.name == name and not cell.is_proxy()]
        if twins:
            claimed(layout, name, record)
        # a variant already made static under this name is the same device, so share it
        index = twins[0].cell_index() if twins else layout.convert_cell_to_static(proxy.cell_index())
        for parent in {item.parent_cell_index() for item in proxy.each_parent_inst()}:
            for instance in list(layout.cell(parent).each_inst()):
                if instance.cell_index == proxy.cell_index():
                    instance.cell_index = index
        layout.delete_cell(proxy.cell_index())
        layout.cell(index).name = name
        if record is not None and not twins:
            keep_record(layout.cell(index), record)
    names = [cell.name for cell in layout.each_cell()]
    clashes = {name for name in names if names.count(name) > 1 or "$" in name}
    if clashes:
        raise ValueError(f"cell names are not unique and plain: {sorted(clashes)}")
