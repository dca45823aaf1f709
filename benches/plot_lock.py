import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from plot_noise import PlotError, run_in_tree  # noqa: E402
from ringphase import measure, spice  # noqa: E402


def phase_error_track(path, names, vdd):
    time, waves = spice.read_wrdata(path, names)
    refs = measure.crossings(time, waves["refo"], vdd / 2, "rise")
    fbs = measure.crossings(time, waves["fb"], vdd / 2, "rise")
    ref_times, errors = measure.phase_errors(refs, fbs)
    return time, waves, ref_times, errors


def main():
    if len(sys.argv) not in (4, 5):
        print("usage: plot_lock.py LOOP_FOLDER LOCK_FOLDER OUT.png [VDD]", file=sys.stderr)
        sys.exit(2)
    settle_folder, lock_folder, target = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    try:
        runs = f"Loop bench run {run_in_tree(settle_folder)}, lock bench run {run_in_tree(lock_folder)}."
    except PlotError as error:
        print(f"plot_lock: {error}", file=sys.stderr)
        sys.exit(1)
    vdd = float(sys.argv[4]) if len(sys.argv) > 4 else 0.7
    time, waves, ref_times, errors = phase_error_track(settle_folder / "settle" / "settle.dat",
                                                       ["ref", "refo", "fb", "vctrl", "c1", "vring"], vdd)
    _, _, tr_times, tr_errors = phase_error_track(lock_folder / "transistor" / "tr.dat",
                                                  ["refo", "fb", "ph0", "vctrl", "c1", "vring"], vdd)

    figure, axes = plt.subplots(3, 1, figsize=(6.4, 6.4))
    axes[0].plot(ref_times * 1e6, errors * 1e12, ".", markersize=2)
    axes[0].set_ylabel("phase error (ps)")
    axes[0].set_title("settling run, behavioural ring, 80 ps reference step")
    axes[1].plot(time * 1e6, waves["vctrl"] * 1e3, linewidth=0.8)
    axes[1].set_ylabel("vctrl (mV)")
    axes[1].set_xlabel("time (us)")
    axes[2].plot((tr_times - tr_times[0]) * 1e9, tr_errors * 1e12, "o-", markersize=3)
    axes[2].set_ylabel("phase error (ps)")
    axes[2].set_xlabel("time from first reference edge (ns)")
    axes[2].set_title("transistor run: whole deck, 10 ps reference step")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.text(0.01, 0.01, "Schematic: the settling run with a behavioural ring and divider fitted at the corner,\n"
                f"and the whole transistor deck. {runs}", fontsize=6)
    target.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(target, dpi=90)


if __name__ == "__main__":
    main()
