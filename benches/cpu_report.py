"""CPU time of every bench call of the last run, from build/cpu/."""

import sys
from collections import defaultdict
from pathlib import Path


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/cpu")
    files = sorted(folder.glob("*.txt"))
    if not files:
        print(f"no bench recorded its CPU time in {folder}")
        return 1
    totals = defaultdict(float)
    print("bench CPU time (s), each call:")
    for path in files:
        bench, corner, temp = path.stem.split("-", 2)
        seconds = float(path.read_text())
        totals[bench] += seconds
        print(f"  {bench:8s} {corner:3s} {temp:>5s} C  {seconds:8.1f}")
    for bench, seconds in sorted(totals.items()):
        print(f"  {bench:8s} total {seconds / 60:7.1f} min")
    print(f"  all benches {sum(totals.values()) / 60:7.1f} CPU-min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
