"""Kit PCell leaves from the SG13_dev library."""

import klayout.db as db

LIBRARY = "SG13_dev"


class KitError(RuntimeError):
    pass


def new_layout():
    """A layout in nm on the sg13g2 technology, ready for kit PCells."""
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    if db.Library.library_by_name(LIBRARY) is None:
        raise KitError(f"PCell library {LIBRARY} is not loaded; run under klayout with "
                       "KLAYOUT_PATH at the kit's libs.tech/klayout")
    return layout


def _um(value_nm):
    return f"{value_nm / 1000:g}u"


def _place(layout, pcell, params):
    cell = layout.create_cell(pcell, LIBRARY, params)
    if cell is None:
        raise KitError(f"{LIBRARY} has no PCell {pcell}")
    return cell


def npn13g2(layout, emitters=1):
    """npn13G2 with the kit's only emitter length, 0.9 um."""
    if not 1 <= emitters <= 10:
        raise ValueError(f"npn13G2 emitters must be 1 to 10, got {emitters}")
    return _place(layout, "npn13G2", {"Nx": emitters, "le": "0.9u"})


# rppd PCell: contact heads reach 430 nm past the body, Metal1 on the outer 300 nm
RPPD_HEAD = 430
RPPD_HEAD_METAL = 300


def rppd(layout, width_nm, length_nm):
    return _place(layout, "rppd", {"w": _um(width_nm), "l": _um(length_nm), "b": "0"})


def nmos(layout, width_nm, length_nm, gates=1):
    return _place(layout, "nmos", {"w": _um(width_nm), "l": _um(length_nm), "ng": str(gates)})


def pmos(layout, width_nm, length_nm, gates=1):
    return _place(layout, "pmos", {"w": _um(width_nm), "l": _um(length_nm), "ng": str(gates)})


def place(parent, child, x, y, rotation=0):
    """Insert a child cell at (x, y) nm, rotated by a multiple of 90 degrees."""
    trans = db.Trans(rotation // 90, False, int(x), int(y))
    return parent.insert(db.CellInstArray(child.cell_index(), trans))


def cmim(layout, width_nm, length_nm):
    """cap_cmim: MIM on a Metal5 bottom plate, TopMetal1 over the top plate."""
    return _place(layout, "cmim", {"w": _um(width_nm), "l": _um(length_nm)})
