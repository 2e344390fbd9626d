"""The quiet-sampler command line."""

import argparse
import sys
from pathlib import Path

from . import design, record, simulate, sizing, spec, sweep, tables
from .probe import ProbeError
from .stress import StressError
from .verify import VerifyError


def _views(args):
    from . import views

    for path in views.write(args.design, args.cells, args.benches, args.xschem):
        print(f"wrote {path}")


def _layout(args):
    from .layout import miller_ota

    path = Path(args.out) / "miller_ota.gds"
    miller_ota.build(args.design, path)
    print(f"wrote {path}")


def _characterise(args):
    from . import characterise

    corners = simulate.load(crossings=args.crossings)
    chosen = [corners[name] for name in args.corner] if args.corner else list(corners.values())
    print(characterise.table(characterise.run(chosen, args.folder, args.cells)))


def _verify(args):
    from . import verify

    corners = list(args.corner or verify.CORNERS)
    if args.crossings:
        corners += [name for name in verify.STUDY_CROSSINGS if name not in corners]
    chosen = design.chosen_style(args.design)
    style = args.style or chosen
    runs = verify.Runs(args.design, Path(args.folder) / style, style, args.workers)
    simulated = runs.all(corners)
    rows = verify.compare(verify.predicted(args.design, style), simulated, corners)
    print(f"predictions of the {style} style of {verify.shown(args.design)} against ngspice on the schematic, "
          f"at {', '.join(corners)}")
    print()
    print(verify.table(rows))
    print()
    print(verify.by_polarity(simulated, verify.predicted_pedestals(args.design, style)))
    misses = [row for row in rows if row.missed]
    print(f"misses = {len(misses)}")
    for row in misses:
        print(f"- {row}")
    if style != chosen or sorted(corners) != sorted(verify.CORNERS):
        print("not compared with signoff/pending, which holds the misses of the block's own style at the CI corners")
        return
    problems = verify.against_pending(rows, Path(args.pending).read_text())
    if problems:
        raise verify.VerifyError("signoff/pending disagrees with the misses:\n" + "\n".join(problems))
    print(f"signoff/pending lists exactly these {len(misses)} misses")


def _block(args):
    from . import block_runs, wakeup

    corners = simulate.load(crossings=args.crossings)
    chosen = [corners[name] for name in args.corner] if args.corner else list(corners.values())
    phases = wakeup.LONG_PHASES if args.long_wakeup else wakeup.CI_PHASES
    benches = args.bench or block_runs.BENCHES
    print(block_runs.table(block_runs.run(chosen, args.folder, benches, phases)))


def _stress(args):
    from . import stress

    corners = simulate.load(crossings=True)
    for name in args.corner or list(simulate.load()):
        folder = Path(args.folder) / name
        folder.mkdir(parents=True, exist_ok=True)
        corner = corners[name]
        found, peaks, _ = stress.measure(stress.own_header(corner, folder), stress.own_netlist(folder), folder,
                                         corner.vdd)
        print(f"stress at {name} (per-device report in {folder / 'stress.txt'})")
        print("\n".join(stress.lines(found, peaks)))
        print()


def _study(args):
    from . import study, verify

    corners = list(args.corner or study.CORNERS)
    results = study.run(args.design, args.folder, corners, args.workers)
    for style, result in results.items():
        print(f"{style} style{', refused: ' + result['refused'] if result['refused'] else ''}")
        print()
        print(verify.table(result["rows"]))
        misses = [row for row in result["rows"] if row.missed]
        print(f"misses = {len(misses)}")
        for row in misses:
            print(f"- {row}")
        print()
    print(study.comparison(results, corners))


def _tables(args):
    written = sweep.build(args.grid, args.folder, args.workers)
    print(f"wrote {len(written)} tables into {written[0].parent}")


def _plot_tables(args):
    from . import plots

    for path in plots.write(args.folder, args.out, args.built_by):
        print(f"wrote {path}")


def _compare_tables(args):
    import tomllib

    cases = tomllib.loads(Path(args.cases).read_text())
    known = {(entry["device"], *entry["corner"], *entry["point"]) for entry in cases.get("known_misses", [])}
    print("| device | corner | l (um) | vgs (V) | vds (V) | vsb (V) | " + " | ".join(sweep.QUANTITIES) + " |")
    print("|" + " --- |" * (6 + len(sweep.QUANTITIES)))
    worst, missed, expected, met, passing = {}, 0, 0, set(), []
    for process, temp in cases["corners"]:
        for device in sweep.KINDS:
            if device not in cases:
                raise tables.TableError(f"{args.cases}: no points of {device}")
            table = tables.load(device, process, temp, folder=args.folder)
            for number, point in enumerate(cases[device]):
                folder = Path(args.work) / f"{table.path.stem}_{number}"
                errors = tables.compare(table, tuple(point), folder)
                found = len(tables.misses(errors))
                key = (device, process, temp, *point)
                if key in known:
                    met.add(key)
                    expected += found
                    if not found:
                        passing.append(f"{device} {process} {temp:g} C at {point}")
                else:
                    missed += found
                for name, error in errors.items():
                    worst[name] = max(worst.get(name, 0.0), abs(error))
                cells = " | ".join(f"{100 * errors[name]:+.2f}%" for name in sweep.QUANTITIES)
                print(f"| {device} | {process} {temp:g} C | " + " | ".join(f"{value:g}" for value in point) + f" | {cells} |")
    print("| worst | | | | | | " + " | ".join(f"{100 * worst[name]:.2f}%" for name in sweep.QUANTITIES) + " |")
    print(f"misses = {missed}, known misses = {expected}")
    if known - met:
        raise tables.TableError(f"{args.cases}: known misses that match no compared point: {sorted(known - met)}")
    if passing:
        raise tables.TableError(f"known misses now within their tolerance, to be taken off {args.cases}: "
                                f"{', '.join(passing)}")
    if missed:
        raise tables.TableError(f"{missed} lookups lie outside their tolerance")


def _size_style(spec_path, style, folder, rz_device, workers):
    from . import simulated

    models = sizing.load_models(folder)
    return sizing.size(spec.load(spec_path), models, style, rz_device,
                       simulation=simulated.Simulation(design.ROOT / "build" / "sizing" / style, workers))


def _size(args):
    import os
    from concurrent.futures import ProcessPoolExecutor

    from . import sized

    specification = spec.load(args.spec)
    styles = args.style or list(sizing.STYLES)

    def progress(number, count):
        print(f"\rreading tables {number}/{count}", end="" if number < count else "\n", file=sys.stderr, flush=True)

    # the tables are read here first, so that a missing table stops the command before any worker starts
    models = sizing.load_models(args.tables, progress)
    # taken before the sizing, so that a source edited while it runs makes the record stale
    started = record.inputs(args.spec, models)
    cores = args.workers or len(os.sched_getaffinity(0))
    workers = max(1, min(len(styles), cores))
    results, refused = {}, {}
    with ProcessPoolExecutor(workers) as pool:
        # each style's ngspice runs share the cores that are left to it
        futures = {style: pool.submit(_size_style, args.spec, style, args.tables, args.rz_device,
                                      max(1, cores // workers)) for style in styles}
        for style, future in futures.items():
            try:
                results[style] = future.result()
            except sizing.Missed as error:
                # sized but short of a requirement: kept for the compensation study with its refusal
                results[style], refused[style] = error.result, str(error)
            except sizing.SizingError as error:
                refused[style] = str(error)
    # only the block's own style must size; the other is a candidate of the compensation study
    if sized.CHOSEN_STYLE in refused or not results.keys() - refused.keys():
        raise sizing.SizingError(refused.get(sized.CHOSEN_STYLE) or "; ".join(refused.values()))
    covered = ", ".join(next(iter(results.values())).figures)
    print(f"sizing {specification.name} at {covered}")
    for style in styles:
        print()
        if style in results:
            print(sized.report(results[style]))
        if style in refused:
            print(f"{sized.STYLE_NAMES[style]}: refused, {refused[style]}")
    out = Path(args.out or design.ROOT / "designs" / f"{specification.name}.toml")
    sized.write(results, args.spec, out, args.tables, refused)
    print(f"\nwrote {out}")
    if args.results:
        print(f"wrote {record.write(args.results, results, refused, started)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quiet-sampler")
    parser.add_argument("--design", default=str(design.DEFAULT_DESIGN), help="design file")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("views", help="write the SPICE views, benches and xschem views of the design file")
    command.add_argument("--cells", default=str(design.ROOT / "cells"))
    command.add_argument("--benches", default=str(design.ROOT / "benches"))
    command.add_argument("--xschem", default=str(design.ROOT / "xschem"))
    command.set_defaults(run=_views)

    command = commands.add_parser("layout", help="write the layout of miller_ota")
    command.add_argument("--out", default=str(design.ROOT / "build" / "gds"))
    command.set_defaults(run=_layout)

    command = commands.add_parser("characterise", help="operating point, AC and slew of miller_ota on the schematic")
    command.add_argument("--corner", action="append", help="a corner's name (default: all)")
    command.add_argument("--crossings", action="store_true", help="add the crossings run outside CI")
    command.add_argument("--cells", default=str(design.ROOT / "cells"))
    command.add_argument("--folder", default=str(design.ROOT / "build" / "characterise"))
    command.set_defaults(run=_characterise)

    command = commands.add_parser("block", help="hold_step, supply and wakeup of sample_hold on the schematic")
    command.add_argument("--corner", action="append", help="a corner's name (default: all)")
    command.add_argument("--crossings", action="store_true", help="add the crossings run outside CI")
    command.add_argument("--bench", action="append", choices=("hold_step", "supply", "wakeup"),
                         help="a bench (default: all three)")
    command.add_argument("--long-wakeup", action="store_true",
                         help="wakeup at sixteen phases of pd against clk, in place of the four of CI")
    command.add_argument("--folder", default=str(design.ROOT / "build" / "block"))
    command.set_defaults(run=_block)

    command = commands.add_parser("stress", help="terminal voltages of sample_hold's devices on the schematic")
    command.add_argument("--corner", action="append", help="a corner or crossing (default: the CI corners)")
    command.add_argument("--folder", default=str(design.ROOT / "build" / "stress"))
    command.set_defaults(run=_stress)

    command = commands.add_parser("verify", help="the engine's predictions against ngspice on the schematic")
    command.add_argument("--style", help="a compensation style of the design file (default: the block's own)")
    command.add_argument("--corner", action="append", help="a corner's name (default: tt, ss_hot and ff_cold)")
    command.add_argument("--crossings", action="store_true", help="add the sf and fs crossings")
    command.add_argument("--folder", default=str(design.ROOT / "build" / "verify"))
    command.add_argument("--pending", default=str(design.ROOT / "signoff" / "pending"))
    command.add_argument("--workers", type=int, help="runs at once (default: one a core)")
    command.set_defaults(run=_verify)

    command = commands.add_parser("study", help="every sized compensation style verified in ngspice, side by side")
    command.add_argument("--corner", action="append", help="a corner's name (default: the CI corners, sf and fs)")
    command.add_argument("--folder", default=str(design.ROOT / "build" / "study"))
    command.add_argument("--workers", type=int, help="runs at once (default: one a core)")
    command.set_defaults(run=_study)

    command = commands.add_parser("tables", help="sweep the gm/ID tables of every device kind")
    command.add_argument("--grid", default="ci", help="ci (coarse, for CI) or full (for design work)")
    command.add_argument("--folder", help="where the tables go (default: build/tables/GRID)")
    command.add_argument("--workers", type=int, help="runs at once (default: one a core)")
    command.set_defaults(run=_tables)

    command = commands.add_parser("compare-tables", help="table lookups against direct operating points")
    command.add_argument("--cases", default=str(design.ROOT / "tests" / "cases" / "table_points.toml"))
    command.add_argument("--folder", default=str(sweep.TABLES / "ci"), help="the tables")
    command.add_argument("--work", default=str(design.ROOT / "build" / "compare"), help="run folders")
    command.set_defaults(run=_compare_tables)

    command = commands.add_parser("plot-tables", help="gm/gds and fT against gm/ID for a few lengths, as PNGs")
    command.add_argument("--folder", default=str(sweep.TABLES / "full"), help="the tables")
    command.add_argument("--out", default=str(design.ROOT / "doc"))
    command.add_argument("--built-by", required=True, help="the run that built the tables, printed on each plot")
    command.set_defaults(run=_plot_tables)

    command = commands.add_parser("size", help="size the block from its specification and the device tables")
    command.add_argument("--spec", default=str(spec.DEFAULT_SPEC), help="specification file")
    command.add_argument("--out", help="design file to write (default: designs/NAME.toml)")
    command.add_argument("--results", help="also keep the sized results in this file, for the tests to read")
    command.add_argument("--tables", default=str(sweep.TABLES / "ci"), help="the device tables")
    command.add_argument("--style", action="append", choices=sizing.STYLES, help="a compensation style (default: both)")
    command.add_argument("--rz-device", default="nmos", help="device of Rz (only nmos is accepted)")
    command.add_argument("--workers", type=int, help="cores for the styles and their ngspice runs (default: all)")
    command.set_defaults(run=_size)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (design.DesignError, simulate.CornerError, simulate.SimulationError, sweep.SweepError,
            tables.TableError, sizing.SizingError, spec.SpecError, VerifyError, ProbeError,
            StressError) as error:
        print(f"quiet-sampler: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
