import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_noise import PlotError as RunError, run_in_tree  # noqa: E402
from ringphase import tuning  # noqa: E402

VDD = {"tt": 0.700, "ss": 0.665, "ff": 0.735}
TEMPS = (-40, 110)
SHOWN_BANDS = range(0, 32, 2)


class PlotError(Exception):
    pass


def read_table(path, vdd):
    """Band by level frequencies in GHz, with the control levels they were taken at."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path} cannot be read: {error}") from None
    levels = np.array(tuning.control_levels(vdd))
    if table.shape != (32, len(levels)):
        raise PlotError(f"{path} holds {table.shape[0]} x {table.shape[1]} values, not 32 bands x {len(levels)} levels")
    return levels, table


def main():
    if len(sys.argv) != 4:
        print("usage: plot_tuning.py VCO_FOLDER CORNER OUT.png", file=sys.stderr)
        return 2
    folder, corner, target = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    if corner not in VDD:
        print(f"plot_tuning: no corner {corner}", file=sys.stderr)
        return 2
    try:
        tables = {temp: read_table(folder / f"{corner}_temp_{temp}" / "vco_table.txt", VDD[corner]) for temp in TEMPS}
        run = run_in_tree(folder)
    except (PlotError, RunError) as error:
        print(f"plot_tuning: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.8), sharey=True)
    for axis, temp in zip(axes, TEMPS):
        levels, table = tables[temp]
        for band in SHOWN_BANDS:
            measured = np.isfinite(table[band])
            axis.plot(levels[measured] * 1e3, table[band][measured], ".-", linewidth=0.7, markersize=3)
        axis.axhspan(2.5, 3.5, color="0.9", zorder=0)
        axis.set_title(f"{corner}, {temp} C, even bands 0 to 30")
        axis.set_xlabel("vctrl (mV)")
        axis.grid(True, linewidth=0.3)
    axes[0].set_ylabel("ring frequency (GHz)")
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    figure.text(0.01, 0.01, f"Schematic: ring on the regulator with the phases' next stages. vco bench run {run}.",
                fontsize=7)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=80)
    return 0


if __name__ == "__main__":
    sys.exit(main())
