"""Every view of a sized design file: SPICE cells and benches, xschem schematics and symbols."""

from pathlib import Path

from . import benches, block, design, hold_step, netlist, schematic, supply, wakeup

CELLS = design.ROOT / "cells"
BENCHES = design.ROOT / "benches"
XSCHEM = design.ROOT / "xschem"


def _source(path):
    try:
        return Path(path).resolve().relative_to(design.ROOT)
    except ValueError:
        return Path(path)


def write(design_path=design.DEFAULT_DESIGN, cells_folder=CELLS, benches_folder=BENCHES, xschem_folder=XSCHEM):
    source = _source(design_path)
    cells = design.load(design_path)
    cells |= block.cells(benches.sized(design_path)[1])
    bench_list = benches.build(design_path)
    files = {}
    for cell in cells.values():
        outputs = schematic.OUTPUTS.get(cell.name, ("out",))
        files[Path(cells_folder) / f"{cell.name}.spice"] = netlist.subcircuit(cell, source)
        files[Path(xschem_folder) / f"{cell.name}.sch"] = schematic.cell_schematic(cell, source, cells)
        files[Path(xschem_folder) / f"{cell.name}.sym"] = schematic.symbol(cell.name, cell.ports, source, outputs)
    files[Path(benches_folder) / "hold_step.sp"] = hold_step.deck()
    files[Path(benches_folder) / "supply.sp"] = supply.deck()
    files[Path(benches_folder) / "wakeup.sp"] = wakeup.deck()
    for bench in bench_list.values():
        files[Path(benches_folder) / f"{bench.name}.spice"] = benches.spice(bench, source)
        files[Path(xschem_folder) / f"{bench.name}.sch"] = schematic.bench_schematic(bench, cells, source)
        files[Path(xschem_folder) / f"{bench.name}.sym"] = schematic.bench_symbol(source)
    for path, text in files.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(files)
