import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from ringphase import jitter  # noqa: E402
from ringphase.codes import F_REF_HZ  # noqa: E402

N_PLOTTED = 12
LABELS = {"ring": "ring", "reg": "regulator (vring)", "r1": "R1", "pump": "pump", "refbuf": "reference buffer",
          "phbuf": "phase buffers", "div": "divider", "total": "total"}


class PlotError(ValueError):
    pass


def read_data(path):
    """Header facts and columns of a jitter data file; a missing column or line fails."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"no jitter data at {path}")
    header = [line[2:].strip() for line in path.read_text().splitlines() if line.startswith("# ")]
    facts = {}
    for line in header:
        key, _, value = line.partition(" ")
        facts[key] = value
    for key in ("model", "run", "commit", "rj_ps", "f_hz"):
        if key not in facts:
            raise PlotError(f"{path}: no '{key}' line in the header")
    names = facts["f_hz"].split()
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != len(names) + 1 or data.shape[0] < 2:
        raise PlotError(f"{path}: {data.shape[1]} columns against {len(names) + 1} named")
    columns = {name.replace("_s2_per_hz", ""): data[:, k + 1] for k, name in enumerate(names)}
    missing = [name for name in list(jitter.SOURCES) + ["total"] if name not in columns]
    if missing:
        raise PlotError(f"{path}: no column for {', '.join(missing)}")
    if not np.all(np.isfinite(data)) or np.any(data[:, 1:] <= 0):
        raise PlotError(f"{path}: a PSD is not finite and positive")
    return facts, data[:, 0], columns


def plot(path, out):
    facts, f_hz, columns = read_data(path)
    f0 = N_PLOTTED * F_REF_HZ
    rj = dict(item.split("=") for item in facts["rj_ps"].split())
    figure, axes = plt.subplots(figsize=(8, 5), dpi=100)
    for name in list(jitter.SOURCES) + ["total"]:
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1.2)
        axes.semilogx(f_hz, jitter.phase_noise_dbc(f0, columns[name]), label=f"{LABELS[name]}, {float(rj[name]):.2f} ps",
                      **style)
    axes.semilogx(f_hz, jitter.phase_noise_dbc(f0, columns["ring_free_running"]), color="grey", linestyle=":",
                  label="ring free-running")
    axes.set_xlim(f_hz[0], f_hz[-1])
    axes.set_xlabel("offset from 3.0 GHz (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8, loc="lower left", title="rms, 10 kHz to 125 MHz", title_fontsize=8)
    axes.set_title(f"Phase noise at a phase other than ph0 by source, {facts['model'].split('corner ')[-1]} (model estimate)",
                   fontsize=10)
    run = run_in_tree(facts["run"].removeprefix("folder "))
    figure.text(0.01, 0.01, "Model estimate from simulated sensitivities and device noise.\n"
                f"Noise bench run {run}, commit {facts['commit']}.", fontsize=7)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(out)
    plt.close(figure)


def run_in_tree(folder):
    """The run folder from the tree's build folder on, so that no machine's path reaches the picture."""
    parts = Path(folder).parts
    if "build" not in parts:
        raise PlotError(f"the run folder {folder} is not under a build folder")
    return Path(*parts[parts.index("build"):])


def main():
    parser = argparse.ArgumentParser(description="phase noise at a phase other than ph0 by source")
    parser.add_argument("run", help="the noise bench's run folder for the corner, or its jitter data file")
    parser.add_argument("out", help="PNG to write")
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args()
    path = Path(args.run)
    if path.is_dir():
        path = path / "noise" / f"jitter_{args.corner}.dat"
    try:
        plot(path, args.out)
    except PlotError as error:
        print(f"plot_noise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
