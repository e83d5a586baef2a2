# =============================================================================
# kit.py               paths into the sky130A kit under PDK_ROOT
# =============================================================================

import os
from pathlib import Path


class KitError(RuntimeError):
    """PDK_ROOT unset, or no sky130A kit under it."""


def root():
    """The sky130A folder under $PDK_ROOT."""
    value = os.environ.get("PDK_ROOT", "")
    if not value:
        raise KitError("PDK_ROOT is not set; point it at the folder that holds sky130A")
    folder = Path(value) / "sky130A"
    if not (folder / "libs.tech").is_dir():
        raise KitError(f"PDK_ROOT is {value}, which holds no sky130A kit")
    return folder


def cell_spice():
    return root() / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


def cell_verilog():
    return root() / "libs.ref/sky130_fd_sc_hd/verilog"


def cell_liberty():
    return root() / "libs.ref/sky130_fd_sc_hd/lib"


def models():
    """The kit's combined ngspice models, which load faster than libs.tech/ngspice."""
    return root() / "libs.tech/combined"
