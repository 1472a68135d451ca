"""Python testbench with the bias resistor scaled"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

DEFAULT = re.compile(r"^\.param\s+bias_res_scale\s*=.*$", re.IGNORECASE | re.MULTILINE)


class TempcoError(Exception):
    pass


def scale_value(text):
    """The scale of the bias resistor, a finite number above zero."""
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise TempcoError(f"bias_res_scale must be a number, not {text!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise TempcoError(f"bias_res_scale must be finite and above zero, not {text!r}")
    return value


def scaled_cells(netlist, scale):
    """The cells with the bias cell's own default of bias_res_scale replaced by scale.

    The Python testbenches include the corner's parameters ahead of the cells, so the cell's
    default would otherwise win."""
    found = DEFAULT.findall(netlist)
    if len(found) != 1:
        raise TempcoError(f"the cells hold {len(found)} defaults of bias_res_scale, not one")
    return DEFAULT.sub(f".param bias_res_scale={scale:.9g}", netlist)


def main():
    if len(sys.argv) < 2:
        raise TempcoError("name the testbench script to run")
    scale = scale_value(os.environ.get("SIGNOFF_BIAS_RES_SCALE"))
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not netlist:
        raise TempcoError("SIGNOFF_NETLIST must name the cells")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    # write the cells with the corner's scale
    cells = folder / "cells_tempco.spice"
    cells.write_text(scaled_cells(Path(netlist).read_text(), scale))
    print(f"bias resistor scaled by {scale:.6g} in {cells}", file=sys.stderr, flush=True)

    # run the testbench on them
    environment = dict(os.environ, SIGNOFF_NETLIST=str(cells))
    return subprocess.run([sys.executable, *sys.argv[1:]], env=environment).returncode


if __name__ == "__main__":
    try:
        sys.exit(main())
    except TempcoError as error:
        print(f"tempco: {error}", file=sys.stderr)
        sys.exit(2)
