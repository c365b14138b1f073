import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).parent / "faults" / "nmos_length_doubled.py"
NETLIST = """.subckt sg13g2_Clamp_N8N8D iovss iovdd pad gate
Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
Xclamp_g1 pad gate iovss iovss sg13_hv_nmos l=0.6um w=4.4um
XDGATE iovss gate dantenna l=0.64um w=0.48um
.ends sg13g2_Clamp_N8N8D
.subckt sg13g2_Clamp_N15N15D iovss iovdd pad gate
Xclamp_g0 iovss gate pad iovss sg13_hv_nmos l=0.6um w=4.4um
.ends sg13g2_Clamp_N15N15D
"""


def planted(folder, text):
    netlist = Path(folder) / "build" / "netlist" / "sg13g2_io.spi"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(text)
    done = subprocess.run([sys.executable, str(SCRIPT)], cwd=folder, capture_output=True, text=True)
    return done, netlist.read_text()


def test_nmos_length_doubled_changes_only_the_out16ma_output_nmos(tmp_path):
    done, text = planted(tmp_path, NETLIST)
    assert done.returncode == 0, done.stderr
    lines = text.splitlines()
    assert lines[1].endswith("l=1.2um w=4.4um") and lines[2].endswith("l=1.2um w=4.4um")
    assert lines[3] == "XDGATE iovss gate dantenna l=0.64um w=0.48um"
    assert lines[6].endswith("l=0.6um w=4.4um")


def test_nmos_length_doubled_fails_without_its_subcircuit(tmp_path):
    done, text = planted(tmp_path, NETLIST.replace("N8N8D", "N9N9D"))
    assert done.returncode != 0 and "sg13g2_Clamp_N8N8D" in done.stderr
    assert "l=0.6um" in text and "l=1.2um" not in text
