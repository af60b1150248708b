"""Kit paths and the corners that carry Liberty."""

import os
from dataclasses import dataclass
from pathlib import Path

LIBRARY = "sky130_fd_sc_hd"
KITS = ("sky130A",)
# the cells of the specification, then the two that Yosys's ABC needs to map any design
CELLS = tuple(f"{LIBRARY}__{name}" for name in (
    "nand3_1", "a221oi_2", "mux2i_1", "o2bb2a_1", "xor2_4", "buf_8", "inv_1", "nand2_1"))
# the technology LEF's RC corners
RC_CORNERS = ("min", "nom", "max")


class KitError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    rc: str


CORNERS = {
    corner.name: corner
    for corner in (
        Corner("tt_025C_1v80", "tt", 1.80, 25.0, "nom"),
        Corner("ss_100C_1v60", "ss", 1.60, 100.0, "max"),
        Corner("ff_n40C_1v95", "ff", 1.95, -40.0, "min"),
    )
}


def corner(name):
    try:
        return CORNERS[name]
    except KeyError:
        raise KitError(f"unknown corner {name!r}; corners are {', '.join(CORNERS)}") from None


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def library(self):
        return self.root / self.name / "libs.ref" / LIBRARY

    @property
    def spice(self):
        return self.library / "spice" / f"{LIBRARY}.spice"

    @property
    def models(self):
        return self.root / self.name / "libs.tech" / "combined" / "sky130.lib.spice"

    def liberty(self, corner_name):
        return self.library / "lib" / f"{LIBRARY}__{corner_name}.lib"

    @property
    def lef(self):
        return self.library / "lef" / f"{LIBRARY}.lef"

    def techlef(self, rc):
        if rc not in RC_CORNERS:
            raise KitError(f"unknown RC corner {rc!r}; the kit has {', '.join(RC_CORNERS)}")
        return self.library / "techlef" / f"{LIBRARY}__{rc}.tlef"

    @property
    def magicrc(self):
        return self.root / self.name / "libs.tech" / "magic" / f"{self.name}.magicrc"


def kit(name="sky130A", root=None):
    if name not in KITS:
        raise KitError(f"unknown kit {name!r}; kuwirecalc knows {', '.join(KITS)}")
    if root is None:
        if not os.environ.get("PDK_ROOT"):
            raise KitError("PDK_ROOT is not set")
        root = os.environ["PDK_ROOT"]
    found = Kit(name, Path(root))
    if not found.library.is_dir():
        raise KitError(f"kit {name} has no {LIBRARY} under {found.root}")
    return found


def full_name(cell):
    return cell if cell.startswith(LIBRARY + "__") else f"{LIBRARY}__{cell}"
