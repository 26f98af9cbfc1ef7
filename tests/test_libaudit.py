"""sim/char/libcheck.py audit (the two Liberty rows of reports/unmet.md): an output transition
just past its max_transition is counted and one equal to it is not; the pin's own limit wins
over default_max_transition; a power table with one value just below 0 is counted, one at 0 not."""
import sys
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
