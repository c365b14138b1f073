# Deliberate test bug: doubles the channel length of every NMOS of sg13g2_Clamp_N8N8D, the output NMOS of
# Out16mA, in the netlist copy that the build made, after the models were written from the undamaged one.
# The model bench's low state and the playback bench's falling edges must then miss.
import re
import sys
from pathlib import Path

NETLIST = Path("build/netlist/sg13g2_io.spi")
SUBCIRCUIT = re.compile(r"(?ims)^\.subckt\s+sg13g2_Clamp_N8N8D\b.*?^\.ends\b[^\n]*")
LENGTH = re.compile(r"(?i)^(x\S+\s+(?:\S+\s+){4}sg13_hv_nmos\b.*?\bl=)([0-9.]+)(um)", re.M)


def doubled(match):
    return f"{match.group(1)}{float(match.group(2)) * 2:g}{match.group(3)}"


def main():
    text = NETLIST.read_text()
    block = SUBCIRCUIT.search(text)
    if not block:
        sys.exit(f"{NETLIST} has no sg13g2_Clamp_N8N8D")
    changed, count = LENGTH.subn(doubled, block.group(0))
    if count == 0:
        sys.exit(f"sg13g2_Clamp_N8N8D in {NETLIST} has no sg13_hv_nmos with a length")
    NETLIST.write_text(text[:block.start()] + changed + text[block.end():])
    print(f"{NETLIST}: doubled the length of {count} NMOS in sg13g2_Clamp_N8N8D")


if __name__ == "__main__":
    main()
