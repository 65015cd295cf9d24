"""Reading a drawn cell from its GDS"""

import os

import klayout.db as db


def read_top(path, top_name, error):
    """The layout of a GDS file and its cell top_name. Raises error, with the reason, where the
    file is missing or unreadable or holds no such cell."""
    if not os.path.isfile(path):
        raise error(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as reason:
        raise error(f"{path}: not a readable GDS ({reason})") from reason
    top = layout.cell(top_name)
    if top is None:
        raise error(f"{path}: no cell {top_name}")
    return layout, top
