import math
from dataclasses import dataclass

from .. import CanardError

DUMMY = "dummy"


@dataclass
class Placement:
    rows: int            # including the ring
    cols: int
    grid: dict           # (row, col) -> group name or DUMMY
    counts: dict         # group -> units

    def units(self, group):
        return sorted(pos for pos, name in self.grid.items() if name == group)

    def centroid(self, group):
        places = self.units(group)
        return (sum(r for r, _ in places) / len(places), sum(c for _, c in places) / len(places))

    def center(self):
        return ((self.rows - 1) / 2, (self.cols - 1) / 2)

    def ring(self):
        return sorted(pos for pos in self.grid if pos[0] in (0, self.rows - 1) or pos[1] in (0, self.cols - 1))

    def picture(self):
        """Rows top first, one character a unit: '.' a dummy, else the group's index in counts (0-9, then a-z)."""
        marks = {name: "0123456789abcdefghijklmnopqrstuvwxyz"[i] for i, name in enumerate(self.counts)} | {DUMMY: "."}
        return "\n".join(" ".join(marks[self.grid[(r, c)]] for c in range(self.cols)) for r in reversed(range(self.rows)))


def shape(total):
    """Rows and columns of the inner grid: least waste first, then closest to square."""
    best = None
    for rows in range(1, total + 1):
        cols = math.ceil(total / rows)
        if cols < rows:
            break
        cost = (rows * cols - total) + 2 * abs(math.log2(cols / rows))
        if best is None or cost < best[0] - 1e-9:
            best = (cost, rows, cols)
    return best[1], best[2]


def place(counts, ring=True):
    """counts: {group: units}. Returns a Placement with the dummy ring around the inner grid."""
    if not counts or any(not isinstance(n, int) or n < 1 for n in counts.values()):
        raise CanardError(f"placer: every group needs a positive unit count, got {counts}")
    if DUMMY in counts:
        raise CanardError(f"placer: '{DUMMY}' is the ring's name, not a group's")
    total = sum(counts.values())
    rows, cols = shape(total)
    cr, cc = (rows - 1) / 2, (cols - 1) / 2
    # Point-symmetric pairs about the centre, nearest first; a lone centre cell when rows*cols is odd.
    pairs, seen, middle = [], set(), None
    cells = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda p: ((p[0] - cr) ** 2 + (p[1] - cc) ** 2, p))
    for p in cells:
        if p in seen:
            continue
        q = (rows - 1 - p[0], cols - 1 - p[1])
        seen |= {p, q}
        if p == q:
            middle = p
        else:
            pairs.append((p, q))
    grid = {}
    need = {name: n // 2 for name, n in counts.items()}
    odd = sorted(name for name, n in counts.items() if n % 2)
    # A group of odd count puts its lone unit on the centre cell, or shares a pair with another such group.
    if odd and middle is not None:
        grid[middle] = odd.pop(0)
        middle = None
    while odd:
        p, q = pairs.pop(0)
        grid[p] = odd.pop(0)
        grid[q] = odd.pop(0) if odd else DUMMY
    if middle is not None:
        grid[middle] = DUMMY
    # Interleave: each next pair, outward from the centre, goes to the group furthest behind its share.
    given = {name: 0 for name in need}
    for p, q in pairs:
        waiting = [name for name in need if given[name] < need[name]]
        if not waiting:
            grid[p] = grid[q] = DUMMY
            continue
        name = min(waiting, key=lambda g: (given[g] / need[g], -need[g], g))
        given[name] += 1
        grid[p] = grid[q] = name
    inner = Placement(rows, cols, grid, dict(counts))
    for name in counts:
        r, c = inner.centroid(name)
        if abs(r - cr) > 1 or abs(c - cc) > 1:
            raise CanardError(f"placer: centroid of {name} lies more than one grid step from the array's")
    if not ring:
        return inner
    outer = {(r + 1, c + 1): name for (r, c), name in grid.items()}
    for r in range(rows + 2):
        for c in range(cols + 2):
            outer.setdefault((r, c), DUMMY)
    return Placement(rows + 2, cols + 2, outer, dict(counts))
