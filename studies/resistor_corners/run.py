#!/usr/bin/env python3
from zocal import template
from zocal.checks import swing

RESISTOR_CORNERS = ("typ", "bcs", "wcs")
TEMPERATURES = (-40.0, 27.0, 125.0)
V_RE = (0.56, 0.60, 0.64)


def main():
    case = template.case("zc_latch_x1")
    w, l = case["load"]["w"], case["load"]["l"]
    units = case["tail"]["emitter_units"]
    sheets = swing.kit_sheet_values()
    typical = units * swing.rppd_ohm(w, l, sheets["typ"])

    print(f"zc_latch_x1 R_E: {units} rppd units of w {w} um, l {l} um, kit-matched formula")
    print()
    print("| cornerRES | temperature (C) | R_L (ohm) | R_E (ohm) | R_E / R_E(res_typ, 27 C) "
          + "".join(f"| tail at V_RE {v:.2f} V (mA) " for v in V_RE) + "|")
    print("|---" * (5 + len(V_RE)) + "|")
    ratios, currents = [], []
    for res in RESISTOR_CORNERS:
        for temp in TEMPERATURES:
            load = swing.rppd_ohm(w, l, sheets[res], temp)
            emitter = units * load
            ratios.append(emitter / typical)
            tails = [v / emitter * 1e3 for v in V_RE]
            currents += [tails[0], tails[-1]]
            print(f"| res_{res} | {temp:.0f} | {load:.2f} | {emitter:.2f} | {emitter / typical:.3f} "
                  + "".join(f"| {tail:.3f} " for tail in tails) + "|")
    print()
    print(f"R_E from {min(ratios):.3f} to {max(ratios):.3f} times its value at res_typ and 27 C")
    print(f"tail current from {min(currents):.3f} to {max(currents):.3f} mA "
          f"for V_RE from {V_RE[0]:.2f} to {V_RE[-1]:.2f} V")
    print(f"swing V_RE / 2 before alpha from {V_RE[0] / 2 * 1e3:.0f} to {V_RE[-1] / 2 * 1e3:.0f} mV")


if __name__ == "__main__":
    try:
        main()
    except (swing.SwingInputError, template.TemplateError) as error:
        raise SystemExit(f"resistor_corners: {error}")
