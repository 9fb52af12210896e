import math
from dataclasses import dataclass

import klayout.db as db

from .. import CanardError
from . import kit

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
# cut between METALS[i] and METALS[i+1]: (cut layer, size, space, lower enclosure, upper enclosure) as rule names
CUTS = [
    ("Via1", "V1_a", "V1_b", "V1_c1", "Vn_c1"),
    ("Via2", "Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    ("Via3", "Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    ("Via4", "Vn_a", "Vn_b", "Vn_c1", "Vn_c1"),
    ("TopVia1", "TV1_a", "TV1_b", "TV1_c", "TV1_d"),
    ("TopVia2", "TV2_a", "TV2_b", "TV2_c", "TV2_d"),
]
WIDTH = {"Metal1": "M1_a", "TopMetal1": "TM1_a", "TopMetal2": "TM2_a"}
SPACE = {"Metal1": "M1_b", "TopMetal1": "TM1_b", "TopMetal2": "TM2_b"}
GRID = 0.005  # the kit's manufacturing grid, um


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def min_width(metal):
    return kit.rule(WIDTH.get(metal, "Mn_a"))


def min_space(metal):
    return kit.rule(SPACE.get(metal, "Mn_b"))


def min_area(metal):
    return kit.rule("Mn_d") if metal in METALS[1:5] else 0.0


@dataclass(frozen=True)
class Tracks:
    """A track grid: count tracks of one metal, the first at start, pitch apart, across the direction."""
    metal: str
    start: float
    pitch: float
    count: int
    width: float

    def __post_init__(self):
        if self.width < min_width(self.metal) - 1e-9:
            raise CanardError(f"tracks on {self.metal}: width {self.width} um is under the kit's {min_width(self.metal)} um")
        if self.pitch - self.width < min_space(self.metal) - 1e-9:
            raise CanardError(f"tracks on {self.metal}: space {self.pitch - self.width:.3f} um is under the kit's {min_space(self.metal)} um")

    def at(self, index):
        if not 0 <= index < self.count:
            raise CanardError(f"tracks on {self.metal}: no track {index} of {self.count}")
        return snap(self.start + index * self.pitch)


class Router:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.dbu = layout.dbu

    def _layer(self, name, purpose="drawing"):
        return self.layout.layer(*kit.layer(f"{name}.{purpose}"))

    def _box(self, x0, y0, x1, y1):
        d = self.dbu
        return db.Box(round(snap(min(x0, x1)) / d), round(snap(min(y0, y1)) / d), round(snap(max(x0, x1)) / d), round(snap(max(y0, y1)) / d))

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.shapes(self._layer(layer)).insert(self._box(x0, y0, x1, y1))

    def wire(self, metal, x0, y0, x1, y1, width):
        """A Manhattan segment of the given width between two points on one axis; its ends reach half a width past them."""
        if abs(x0 - x1) > 1e-9 and abs(y0 - y1) > 1e-9:
            raise CanardError(f"wire on {metal} from ({x0}, {y0}) to ({x1}, {y1}) is not Manhattan")
        if width < min_width(metal) - 1e-9:
            raise CanardError(f"wire on {metal}: width {width} um is under the kit's {min_width(metal)} um")
        h = width / 2
        self.rect(metal, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)

    def via(self, lower, x, y, cols=1, rows=1, pads=True):
        """A cols x rows array of cuts between metal `lower` and the next one up, centred on (x, y), with pads."""
        i = METALS.index(lower)
        if i + 1 >= len(METALS):
            raise CanardError(f"no via above {lower}")
        cut, size, space, enc_lo, enc_hi = CUTS[i]
        a, s = kit.rule(size), kit.rule(space)
        if cols > 3 and rows > 3 and cut.startswith("Via"):
            s = max(s, kit.rule("Vn_b1"))
        w, h = cols * a + (cols - 1) * s, rows * a + (rows - 1) * s
        x0, y0 = snap(x - w / 2), snap(y - h / 2)
        for c in range(cols):
            for r in range(rows):
                cx, cy = x0 + c * (a + s), y0 + r * (a + s)
                self.rect(cut, cx, cy, cx + a, cy + a)
        if pads:
            for metal, enc in ((lower, kit.rule(enc_lo)), (METALS[i + 1], kit.rule(enc_hi))):
                pw, ph = max(w + 2 * enc, min_width(metal)), max(h + 2 * enc, min_width(metal))
                if pw * ph < min_area(metal):
                    pw = ph = max(pw, math.sqrt(min_area(metal)) + GRID)
                self.rect(metal, x - pw / 2, y - ph / 2, x + pw / 2, y + ph / 2)
        return w, h

    def stack(self, lower, upper, x, y):
        """Single cuts from metal lower up to metal upper at one point, each with its pads."""
        i, j = METALS.index(lower), METALS.index(upper)
        for metal in METALS[i:j]:
            self.via(metal, x, y)

    def label(self, metal, x, y, text):
        d = self.dbu
        self.cell.shapes(self._layer(metal, "text")).insert(db.Text(text, db.Trans(round(snap(x) / d), round(snap(y) / d))))

    def gate_contact(self, x, y, length):
        """A GatPoly pad with one contact and its Metal1, centred on (x, y), for a gate of this length."""
        cut, enclosure = kit.rule("Cnt_a"), kit.rule("Cnt_d")
        pad = cut + 2 * enclosure
        width = max(length, pad)
        self.rect("GatPoly", x - width / 2, y - pad / 2, x + width / 2, y + pad / 2)
        self.rect("Cont", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        metal = cut / 2 + kit.rule("M1_c1")
        self.rect("Metal1", x - metal, y - metal, x + metal, y + metal)
