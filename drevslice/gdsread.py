"""Reading a GDS with the klayout Python module, for the view writers and gates that
measure a layout: one reader, each caller's own error class in its messages."""
from __future__ import annotations

from pathlib import Path


def klayout_db(error: type[Exception] = RuntimeError):
    """The klayout.db module; `error` when it is not installed."""
    try:
        import klayout.db as db
    except ImportError as e:  # pragma: no cover - depends on the installation
        raise error("the klayout Python module is not installed") from e
    return db


def read_layout(gds: Path, error: type[Exception] = RuntimeError, missing_hint: str = ""):
    """The layout of a GDS file; `error` naming the file when it is missing or unreadable."""
    db = klayout_db(error)
    gds = Path(gds)
    if not gds.is_file():
        raise error(f"{gds} is missing{missing_hint}")
    ly = db.Layout()
    try:
        ly.read(str(gds))
    except RuntimeError as e:
        raise error(f"{gds}: cannot read: {e}") from e
    return ly
