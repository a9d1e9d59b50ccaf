from pathlib import Path

import klayout.db as db


def read(path, error, missing=""):
    """The GDS at path as a KLayout layout; a missing or unreadable file raises `error` with one line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: no such GDS file{missing}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as failure:
        raise error(f"{path}: not a readable GDS file ({str(failure).splitlines()[0]})") from None
    return layout
