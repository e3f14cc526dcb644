# ----------------------------------------------------------------------------
# __main__.py  Liberty for every corner from the extracted netlists
# ----------------------------------------------------------------------------
import argparse
import os
import sys
import time
from pathlib import Path

from huft.build import write_atomic
from huft.cells.catalogue import CELLS
from huft.characterize import bench, corners, liberty, runner, sequential, tables
from huft.views import access


def tasks_for(cells, corner_list, netlists, work):
    tasks = []
    for corner in corner_list:
        for cell in cells:
            if not cell.inputs:
                continue
            if sequential.stores(cell):
                for run in sequential.plan(cell, corner, netlists[cell.name]):
                    tasks.append((sequential.task(run), (run, work)))
                continue
            for run in bench.plan(cell, corner, netlists[cell.name],
                                  netlists.get(bench.DRIVER)):
                tasks.append((runner.timing_run, (run, work)))
        entries = bench.leakage_entries([c for c in cells if not sequential.stores(c)],
                                        netlists)
        if entries:
            tasks.append((runner.leakage_run, (entries, corner, netlists, work)))
    return tasks


def merge(outcomes):
    figures = {}
    for outcome in outcomes:
        if outcome.cell == "*":
            for cell, found in outcome.figures.items():
                figures.setdefault((outcome.corner, cell), tables.Figures()).leakage.update(
                    found.leakage)
            continue
        merged = figures.setdefault((outcome.corner, outcome.cell), tables.Figures())
        merged.timing.update(outcome.figures.timing)
        for key, value in outcome.figures.charge.items():
            merged.charge[key] = max(value, merged.charge.get(key, value))
        merged.leakage.update(outcome.figures.leakage)
        merged.energy.update(outcome.figures.energy)
        merged.constraint.update(outcome.figures.constraint)
    return figures


def chosen(names):
    """The catalogue's cells, or those named, in catalogue order."""
    if not names:
        return list(CELLS)
    unknown = sorted(set(names) - {cell.name for cell in CELLS})
    if unknown:
        raise tables.CharacterizeError(f"{', '.join(unknown)}: no such cell in the catalogue")
    return [cell for cell in CELLS if cell.name in names]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterise HUFT cells with ngspice")
    parser.add_argument("--extracted", default="build/extracted")
    parser.add_argument("--lef", default="build/lef")
    parser.add_argument("--limits", default=str(corners.LIMITS))
    parser.add_argument("--out", default="build/lib")
    parser.add_argument("--work", default="build/char")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="characterise only these cells (default: every cell)")
    args = parser.parse_args(argv)

    started = time.monotonic()
    try:
        cells = chosen(args.cells)
        corner_list = corners.read(args.limits)
        netlists = {}
        for cell in cells:
            path = Path(args.extracted) / f"{cell.name}.spice"
            if not path.exists():
                raise tables.CharacterizeError(f"{cell.name}: {path} does not exist")
            netlists[cell.name] = path.resolve()
        driver = Path(args.extracted) / f"{bench.DRIVER}.spice"
        if bench.DRIVER not in netlists and driver.exists():
            netlists[bench.DRIVER] = driver.resolve()
        areas = {cell.name: liberty.area_um2(Path(args.lef) / f"{cell.name}.lef", cell.name)
                 for cell in cells}
        tasks = tasks_for(cells, corner_list, netlists, Path(args.work).resolve())
        outcomes = runner.run_all(tasks, args.jobs)
        figures = merge(outcomes)
        texts = {}
        for corner in corner_list:
            views = [liberty.cell_view(cell, figures.get((corner.name, cell.name),
                                                         tables.Figures()), areas[cell.name])
                     for cell in cells]
            texts[corner] = liberty.render(corner, views)
    except (tables.CharacterizeError, corners.CornerError, access.LefError,
            FileNotFoundError) as error:
        print(f"characterize: {error}", file=sys.stderr)
        print("characterize: no Liberty was written", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner, text in texts.items():
        write_atomic(out / Path(corner.lib).name, lambda path, text=text: path.write_text(text))
    for corner in corner_list:
        mine = [o for o in outcomes if o.corner == corner.name]
        seconds = sum(o.seconds for o in mine)
        transients = sum(o.transients for o in mine)
        constraints = sum(o.constraint_transients for o in mine)
        print(f"characterize: {corner.name}: {len(mine)} runs, {transients} transients "
              f"({constraints} for constraints), {seconds:.0f} s of ngspice")
    print(f"characterize: {len(outcomes)} runs on {args.jobs} workers in "
          f"{time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
