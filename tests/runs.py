def write_case(folder, cells=None, log=None):
    """A bench run folder with an extracted cells.spice and a run.log, either left out when None."""
    folder.mkdir(exist_ok=True)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)
    if log is not None:
        (folder / "run.log").write_text(log)
    return folder
