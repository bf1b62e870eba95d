import contextlib
import os
import sys
import tempfile
from pathlib import Path

import klayout.db as db

from .kit import KitError, check_kit, kit_root

LIBRARY = "SG13_dev"


class PCellError(Exception):
    pass


@contextlib.contextmanager
def _quiet():
    """Drop the kit library's warning about psutil, which it wants only for its own logs.

    KLayout's logger writes to the process's descriptors, below Python, so both are
    redirected and every other line is passed on to standard error.
    """
    sys.stdout.flush()
    sys.stderr.flush()
    saved = {fd: os.dup(fd) for fd in (1, 2)}
    with tempfile.TemporaryFile(mode="w+b") as capture:
        for fd in saved:
            os.dup2(capture.fileno(), fd)
        try:
            yield
        finally:
            sys.stdout.flush()
            sys.stderr.flush()
            for fd, copy in saved.items():
                os.dup2(copy, fd)
                os.close(copy)
            capture.seek(0)
            for line in capture.read().decode(errors="replace").splitlines():
                if "psutil" not in line:
                    print(line, file=sys.stderr)


def _library(kit="ihp-sg13g2"):
    check_kit(kit)
    library = db.Library.library_by_name(LIBRARY)
    if library is not None:
        return library
    try:
        python = kit_root(kit) / "libs.tech" / "klayout" / "python"
    except KitError as error:
        raise PCellError(str(error)) from error
    api = python / "pycell4klayout-api" / "source" / "python"
    for folder in (python, api):
        if not folder.is_dir():
            raise PCellError(f"kit has no PCell sources at {folder}")
        if str(folder) not in sys.path:
            sys.path.insert(0, str(folder))
    with _quiet():
        import sg13g2_pycell_lib  # noqa: F401
    library = db.Library.library_by_name(LIBRARY)
    if library is None:
        raise PCellError(f"the kit's PCell library did not register as {LIBRARY}")
    return library


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".") + "u"


def spiral(layout, w_um, s_um, d_um, nr_r, kit="ihp-sg13g2"):
    """One inductor2 variant in layout, with parameters given in um as the PCell takes them."""
    _library(kit)
    parameters = {"w": _um(w_um), "s": _um(s_um), "d": _um(d_um), "nr_r": int(nr_r)}
    with _quiet():
        cell = layout.create_cell("inductor2", LIBRARY, parameters)
    if cell is None:
        raise PCellError(f"the kit's {LIBRARY} library has no inductor2 PCell")
    return cell


def write_spiral(path, w_um, s_um, d_um, nr_r, top="spiral", kit="ihp-sg13g2"):
    """A GDS whose top cell holds one inductor2 instance at the origin, as plain shapes.

    The file carries no PCell context, because KLayout would redraw a variant from the library
    on reading it wherever the library is loaded, in place of the shapes in the file.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    root = layout.create_cell(top)
    cell = spiral(layout, w_um, s_um, d_um, nr_r, kit)
    root.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    with _quiet():
        layout.write(str(path), options)
    return path
