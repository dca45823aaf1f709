import sys
from pathlib import Path

from ringphase import cpu


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/cpu")
    try:
        rows = cpu.read_records(folder)
    except cpu.RecordError as error:
        print(f"cpu report: {error}")
        return 1
    by_bench, total, over = cpu.summary(rows)
    print("bench CPU time (s), each call:")
    for run, bench, corner, temp, seconds in sorted(rows):
        print(f"  {run:5s} {bench:12s} {corner:3s} {temp:>5g} C  {seconds:8.1f}")
    for (run, bench), seconds in sorted(by_bench.items()):
        print(f"  {run:5s} {bench:12s} total {seconds / 60:7.1f} min")
    print(f"  all calls {total / 60:7.1f} CPU-min")
    for run, bench, corner, temp, seconds in over:
        print(f"  over {cpu.CALL_LIMIT_S / 60:.0f} CPU-min: {run} {bench} {corner} {temp:g} C ({seconds / 60:.1f} min)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
