import klayout.db as db

from .. import CanardError

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"


def new_layout():
    layout = db.Layout()
    layout.technology_name = TECHNOLOGY
    layout.dbu = 0.001
    return layout


def um(value):
    """A length in um as the PCells take it: a string such as '10.8u'."""
    return f"{round(value, 4):g}u"


def pcell(layout, name, **params):
    """The variant of PCell `name` with these parameters (numbers in um become strings), as a cell of layout."""
    if db.Library.library_by_name(LIBRARY, TECHNOLOGY) is None:
        raise CanardError(f"PCell library {LIBRARY} is not loaded: run under klayout -zz with KLAYOUT_PATH set to the kit's klayout folder")
    given = {key: um(value) if isinstance(value, (int, float)) and not isinstance(value, bool) else str(value) for key, value in params.items()}
    cell = layout.create_cell(name, LIBRARY, given)
    if cell is None:
        raise CanardError(f"{LIBRARY} has no PCell {name}")
    return cell


def bbox_um(cell, layer_index):
    """The bounding box of a cell's shapes on one layer, in um, as (x0, y0, x1, y1)."""
    box = db.Region(cell.begin_shapes_rec(layer_index)).bbox()
    if box.empty():
        raise CanardError(f"cell {cell.name} has nothing on layer {cell.layout().get_info(layer_index)}")
    d = cell.layout().dbu
    return box.left * d, box.bottom * d, box.right * d, box.top * d
