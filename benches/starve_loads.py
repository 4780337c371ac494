# ------------------------------------------------------------------
# starve_loads.py  types out the starve gates that load bp and bn
# ------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from thimo.layout.netlist import NetlistError, mos_device, read_subcircuit  # noqa: E402

CELLS  = (("comparator", "cmp"), ("reset_latch", "lat"), ("toggle", "tog"))
RAILS  = {"p": "vdd", "n": "0"}
BEGIN  = "* begin of the starve gates typed out by benches/starve_loads.py"
END    = "* end of the starve gates"


def load_lines(netlists):
    """Every device of the three cells whose gate is on bp or bn, its drain tied to its source."""
    lines = [BEGIN]
    for cell, prefix in CELLS:
        path = Path(netlists) / f"{cell}.spice"
        for instance in read_subcircuit(path, cell).instances:
            device = mos_device(path, instance)
            if device.gate not in ("bp", "bn"):
                continue
            rail = RAILS[device.polarity]
            lines.append(f"X{prefix}_{instance.name[1:]} {rail} {device.gate} {rail} {rail} {instance.model} "
                         f"L={device.length:g} W={device.width:g} nf=1 mult=1 m=1")
    lines.append(END)
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="type out the starve gates on bp and bn")
    parser.add_argument("--netlists", default="build/netlists", help="folder of the cells' netlists")
    arguments = parser.parse_args(argv)
    try:
        print("\n".join(load_lines(arguments.netlists)))
    except NetlistError as error:
        print(f"starve_loads: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
