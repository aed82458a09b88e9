from pathlib import Path

import klayout.db as db

HEADER = b"\x00\x06\x00\x02"


def read(path, cell, error):
    """The layout of a GDS file and its cell, or error naming what is wrong with the file."""
    path = Path(path)
    if not path.exists():
        raise error(f"{path}: no such file")
    if not path.is_file():
        raise error(f"{path}: not a file")
    with path.open("rb") as stream:
        if stream.read(4) != HEADER:
            raise error(f"{path}: not a GDS file (no HEADER record at the start)")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: unreadable GDS: {str(failure).splitlines()[0]}") from None
    if not layout.has_cell(cell):
        names = ", ".join(sorted(top.name for top in layout.top_cells())) or "no cell"
        raise error(f"{path}: no cell {cell} (top cells: {names})")
    return layout, layout.cell(cell)
