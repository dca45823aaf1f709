import argparse
import sys

from . import loop_model, measure, spice
from .netlist import NetlistError

FAILURES = (spice.SimulationError, measure.MeasurementError, loop_model.ModelError, NetlistError,
            OSError, ValueError, KeyError, RuntimeError)


def corner_bench(bench, description, figures, root, argv=None):
    """Run a command bench's figures at signoff's corner, or at a named corner in build/BENCH_work,
    and print them; any failure prints its cause and gives exit code 1."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--corner", default=None)
    args = parser.parse_args(argv)
    if args.corner:
        corner = spice.Corner(args.corner, folder=root / "build" / f"{bench}_work" / args.corner)
    else:
        corner = spice.Corner()
    try:
        result = figures(corner)
    except FAILURES as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        return 1
    spice.print_figures(result, bench, corner)
    return 0
