"""The schematic netlist comparison on netlists that match, differ, or are missing."""

import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "xschem" / "gen" / "compare_netlists.py"

NETLIST = """** sch_path: /somewhere/load.sch
**.subckt load VDD A B
*.iopin VDD
XM5 A A VDD VDD sg13_lv_pmos w=1u l=30u ng=1 m=1
XM6 A B VDD VDD sg13_lv_pmos w=0.8u
+ l=30u ng=1 m=1
**.ends
.end
"""


def compare(tmp_path, after):
    for name, text in (("before", NETLIST), ("after", after)):
        (tmp_path / name).mkdir(exist_ok=True)
        if text is not None:
            (tmp_path / name / "load.spice").write_text(text)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "before"), str(tmp_path / "after"), "load"],
                          capture_output=True, text=True)


def test_reordered_devices_are_the_same(tmp_path):
    lines = NETLIST.splitlines()
    reordered = "\n".join(lines[:3] + ["XM6 A B VDD VDD sg13_lv_pmos w=0.8u l=30u ng=1 m=1", lines[3]] + lines[6:]) + "\n"
    assert compare(tmp_path, reordered).returncode == 0


def test_changed_width_differs(tmp_path):
    assert compare(tmp_path, NETLIST.replace("w=0.8u", "w=1.2u")).returncode == 1


def test_new_automatic_net_differs(tmp_path):
    assert compare(tmp_path, NETLIST.replace("XM5 A A", "XM5 A net1")).returncode == 1


def test_missing_netlist_fails(tmp_path):
    assert compare(tmp_path, None).returncode == 2
