"""sim/char/libcheck.py audit (the two Liberty rows of reports/unmet.md): an output transition
just past its max_transition is counted and one equal to it is not; the pin's own limit wins
over default_max_transition; a power table with one value just below 0 is counted, one at 0 not."""
import sys

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sim" / "char"))
import libcheck  # noqa: E402

LIB = """library (t) {{
  default_max_transition : 1.5 ;
  cell ("c") {{
    pin ("A") {{ direction : input ; capacitance : 0.002 ; }}
    pin ("Y") {{
      direction : output ; {pin_limit}
      timing () {{
        related_pin : "A" ;
        rise_transition ("t") {{ index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.2, 0.5", "0.4, {worst}") ; }}
        fall_transition ("t") {{ index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.2, 0.5", "0.4, 0.9") ; }}
      }}
      internal_power () {{
        related_pin : "A" ;
        rise_power ("p") {{ index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.0, 0.01", "0.02, {power}") ; }}
        fall_power ("p") {{ index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.0, 0.01", "0.02, 0.03") ; }}
      }}
    }}
  }}
}}
"""


def audit(tmp_path, worst="1.5", power="0.03", pin_limit=""):
    p = tmp_path / "t.lib"
    p.write_text(LIB.format(worst=worst, power=power, pin_limit=pin_limit))
    return libcheck.audit(p)


def test_transition_at_limit_passes_just_past_fails(tmp_path):
    assert audit(tmp_path, worst="1.5")["over"] == []
    assert audit(tmp_path, worst="1.501")["over"] == [("c", "Y", 1.501, 1.5)]


def test_pin_limit_wins_over_default(tmp_path):
    assert audit(tmp_path, worst="1.501", pin_limit="max_transition : 2.0 ;")["over"] == []
    assert audit(tmp_path, worst="1.0", pin_limit="max_transition : 0.999 ;")["over"] == [("c", "Y", 1.0, 0.999)]


def test_negative_power_counted(tmp_path):
    assert audit(tmp_path, power="0.0")["power"] == {"rise_power": (0, 1), "fall_power": (0, 1)}
    assert audit(tmp_path, power="-0.0001")["power"] == {"rise_power": (1, 1), "fall_power": (0, 1)}


FO1_LIB = """library (t) {
  cell ("c") {
    pin ("A") { direction : input ; capacitance : 0.005 ; }
    pin ("B") { direction : input ; capacitance : 0.009 ; }
    pin ("Y") {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise ("t") { index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.1, 0.2", "0.3, 0.4") ; }
        cell_fall ("t") { index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.15, 0.35", "0.45, 0.65") ; }
        rise_transition ("t") { index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.3, 0.6", "0.3, 0.6") ; }
        fall_transition ("t") { index_1 ("0.1, 1.0") ; index_2 ("0.001, 0.01") ; values ("0.5, 0.8", "0.5, 0.8") ; }
      }
    }
  }
}
"""


def test_fo1_by_hand(tmp_path):
    """libcheck.fo1: load = the cell's own A capacitance (5 fF, not B's 9 fF); slew = the mean of
    its rise and fall transitions at that load (independent of the slew here: 0.4333 and 0.6333
    -> 0.5333 ns); cell_rise and cell_fall bilinear at (0.5333 ns, 5 fF), worked out by hand."""
    p = tmp_path / "fo1.lib"
    p.write_text(FO1_LIB)
    cap, slew, rise, fall = libcheck.fo1(p, "c", "A", "Y")
    fy = (0.005 - 0.001) / (0.01 - 0.001)                 # 4/9 of the way along the load axis
    assert cap == 0.005
    assert slew == pytest.approx(((0.3 + 0.3 * fy) + (0.5 + 0.3 * fy)) / 2, rel=1e-9)
    fx = (slew - 0.1) / 0.9
    assert rise == pytest.approx((0.1 + 0.1 * fy) + 0.2 * fx, rel=1e-9)
    assert fall == pytest.approx((0.15 + 0.2 * fy) + 0.3 * fx, rel=1e-9)
    with pytest.raises(libcheck.SimError, match="no capacitance of c Z"):
        libcheck.fo1(p, "c", "Z", "Y")
