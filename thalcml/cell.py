"""The cell a generator returns: shapes on the kit's Magic layers, ports, devices.

Coordinates are integers in nanometres (every feature lies on a 5 nm drawing grid, "SG13G2
Layout Rules", section 3.1), so that no rounding of floating-point microns can move an edge.
"""
from __future__ import annotations

from dataclasses import dataclass, field

GRID_NM = 5


class LayoutError(ValueError):
    """A parameter under a layout rule, or a drawing that breaks one."""


@dataclass(frozen=True)
class Rect:
    layer: str          # a Magic layer of the kit's technology, e.g. ndiff, ndc, poly, m1
    x0_nm: int
    y0_nm: int
    x1_nm: int
    y1_nm: int

    def __post_init__(self):
        for v in (self.x0_nm, self.y0_nm, self.x1_nm, self.y1_nm):
            if not isinstance(v, int) or v % GRID_NM:
                raise LayoutError(f"{self.layer} edge {v} nm is off the {GRID_NM} nm grid")
        if self.x1_nm <= self.x0_nm or self.y1_nm <= self.y0_nm:
            raise LayoutError(f"{self.layer} rectangle {self.box_um()} is empty")

    @property
    def w_nm(self) -> int:
        return self.x1_nm - self.x0_nm

    @property
    def h_nm(self) -> int:
        return self.y1_nm - self.y0_nm

    def moved(self, dx_nm: int, dy_nm: int) -> "Rect":
        return Rect(self.layer, self.x0_nm + dx_nm, self.y0_nm + dy_nm,
                    self.x1_nm + dx_nm, self.y1_nm + dy_nm)

    def box_um(self) -> str:
        return " ".join(f"{v / 1000:.3f}um" for v in
                        (self.x0_nm, self.y0_nm, self.x1_nm, self.y1_nm))


@dataclass(frozen=True)
class Port:
    name: str
    rect: Rect          # a drawn metal shape the label sits on
    direction: str = "inout"


@dataclass(frozen=True)
class Device:
    """One schematic device, as the kit's xschem symbol netlists it."""
    name: str           # instance name, e.g. MA
    model: str          # sg13_lv_nmos, sg13_lv_pmos, rppd ...
    nets: dict          # terminal -> net, e.g. {"D": "DA", "G": "GA", "S": "S", "B": "VSS"}
    w_um: float         # total width over all fingers
    l_um: float
    ng: int = 1         # fingers
    m: int = 1


@dataclass
class Cell:
    name: str
    shapes: list = field(default_factory=list)
    ports: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    groups: list = field(default_factory=list)   # (comment, [Rect]) in drawing order
    # Layers Magic's GDS output grows beyond the drawn shapes (a tap's implant), in nm
    implant_nm: int = 0

    def add(self, why: str, *rects: Rect) -> None:
        """Add shapes under one comment, which the Magic Tcl writer prints above them."""
        self.groups.append((why, list(rects)))
        self.shapes.extend(rects)

    def port(self, name: str, rect: Rect, direction: str = "inout") -> None:
        if any(p.name == name for p in self.ports):
            raise LayoutError(f"{self.name}: port {name} labelled twice")
        self.ports.append(Port(name, rect, direction))

    def bbox_nm(self) -> tuple:
        if not self.shapes:
            raise LayoutError(f"{self.name} has no shapes")
        return (min(r.x0_nm for r in self.shapes), min(r.y0_nm for r in self.shapes),
                max(r.x1_nm for r in self.shapes), max(r.y1_nm for r in self.shapes))

    def outline_nm(self) -> tuple:
        """The box of every shape of the GDS: the drawn shapes and the implant around them."""
        x0, y0, x1, y1 = self.bbox_nm()
        g = self.implant_nm
        return (x0 - g, y0 - g, x1 + g, y1 + g)

    @property
    def area_um2(self) -> float:
        """Bounding box of every shape in the cell's GDS, guard ring included, in um^2."""
        x0, y0, x1, y1 = self.outline_nm()
        return (x1 - x0) * (y1 - y0) / 1e6

    def place(self, other: "Cell", dx_nm: int, dy_nm: int, why: str = "") -> None:
        """Flatten another cell's shapes into this one, moved by (dx, dy)."""
        for comment, rects in other.groups:
            self.add(f"{why}{comment}", *(r.moved(dx_nm, dy_nm) for r in rects))
