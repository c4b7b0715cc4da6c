from zocal import template
from zocal.slice import TAP_COLUMN_BOTTOM, Slice

NAME = "zc_slice_empty"
REQUIRED = {"cell.width": float}


def build(case=None, template_path=template.SLICE_FILE):
    case = case or template.case(NAME, required=REQUIRED)
    t = template.load(template_path)
    cell = Slice(NAME, case["cell"]["width"], template_path)

    # one tap column in the middle ties both VEE guards
    x = round((cell.width - t.tap_column_width) / 2, 3)
    top = t.track("VEE_HIGH") + 1.0
    cell.tie_guards(cell.tap_column(x, TAP_COLUMN_BOTTOM, top))

    cell.finish()
    return cell
