import re
import shutil
import subprocess
from pathlib import Path

import pytest

from zocal.characterise import config
from zocal.characterise.libparse import max_transition, parse, signal_inputs

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ("tt", "ss", "ff")
TOP = """\
module top (ck, ck_n, tap, tap_n, vbias, q, q_n);
  input ck, ck_n, tap, tap_n, vbias;
  output q, q_n;
  zc_div2_x1 divider (.CK(ck), .CK_N(ck_n), .TAP_IN(tap), .TAP_IN_N(tap_n), .VBIAS(vbias), .Q(q), .Q_N(q_n));
endmodule
"""


def slew_violations(tmp_path, library, transition_ps):
    """Pins that OpenSTA reports over their max_transition, with the clock propagated as after clock-tree synthesis."""
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    (tmp_path / "top.v").write_text(TOP)
    script = tmp_path / "slew.tcl"
    script.write_text(f"read_liberty {library}\nread_verilog {tmp_path / 'top.v'}\nlink_design top\n"
                      "create_clock -name ck -period 1000 [get_ports ck]\nset_propagated_clock [all_clocks]\n"
                      f"set_input_transition {transition_ps} [get_ports {{ck ck_n tap tap_n}}]\n"
                      "report_check_types -max_slew -violators\nputs checked\n")
    result = subprocess.run([sta, "-no_init", "-exit", str(script)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0 and "checked" in result.stdout, result.stdout + result.stderr
    assert "Error" not in result.stdout + result.stderr, result.stdout + result.stderr
    return re.findall(r"^(\S+)\s+[\d.]+\s+[\d.]+\s+-[\d.]+ \(VIOLATED\)", result.stdout, re.M)


@pytest.mark.parametrize("corner", CORNERS)
def test_every_signal_input_is_bounded_where_the_tables_end(corner):
    library = parse((ROOT / f"lib/zocal_{corner}.lib").read_text())
    slowest = max(config.setup().slews_ps)
    for cell in library.find("cell"):
        inputs = signal_inputs(library, cell.names[0])
        assert inputs, f"{cell.names[0]} has no signal input"
        for pin in inputs:
            assert max_transition(library, cell.names[0], pin) == slowest, f"{cell.names[0]} {pin} at {corner}"


@pytest.mark.parametrize("corner", CORNERS)
def test_sta_rejects_a_clock_edge_past_the_bound(tmp_path, corner):
    library = ROOT / f"lib/zocal_{corner}.lib"
    bound = max_transition(parse(library.read_text()), "zc_div2_x1", "CK")
    assert slew_violations(tmp_path, library, bound) == []
    flagged = slew_violations(tmp_path, library, bound + 1)
    assert {"divider/CK", "divider/CK_N"} <= set(flagged)
