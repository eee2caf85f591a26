import pathlib

from .build import Layout, LayoutError, plan_layout
from .floorplan import Floorplan, FloorplanError, MimArray, floorplan_path
from .magic import MagicError, fix_dates, run_magic
from .tcl import script


def write_layout(circuit, floorplan, tcl_path, gds_path, workdir=None):
    """Plans the cell and writes the Magic script that draws it into gds_path; returns the plan.

    An empty floorplan stands for the cell's own file beside this package, such as palmo_cell.toml."""
    if not floorplan:
        floorplan = Floorplan.load(floorplan_path(circuit.name))
    elif isinstance(floorplan, dict):
        floorplan = Floorplan.from_table(floorplan)
    tcl_path = pathlib.Path(tcl_path)
    gds_path = pathlib.Path(gds_path).resolve()
    tcl_path.parent.mkdir(parents=True, exist_ok=True)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    layout = plan_layout(circuit, floorplan, workdir=workdir)
    tcl_path.write_text(script(layout, gds_path))
    return layout


def build_gds(circuit, floorplan, tcl_path, gds_path, workdir=None):
    pathlib.Path(gds_path).unlink(missing_ok=True)
    layout = write_layout(circuit, floorplan, tcl_path, gds_path, workdir=workdir)
    run_magic(tcl_path, expect=[gds_path], log_path=pathlib.Path(tcl_path).with_suffix(".log"))
    fix_dates(gds_path)
    return layout


__all__ = ["Floorplan", "FloorplanError", "Layout", "LayoutError", "MagicError", "MimArray", "build_gds",
           "fix_dates", "floorplan_path", "plan_layout", "run_magic", "write_layout"]
