import os
import time
from collections import defaultdict
from pathlib import Path

CALL_LIMIT_S = 30 * 60


class RecordError(ValueError):
    pass


def record_folder(root):
    return Path(os.environ.get("RINGPHASE_CPU_DIR", Path(root) / "build" / "cpu"))


def record(bench, corner, temp, seconds, root):
    """Write one call's CPU time; a call made in another tree (a fault's copy) is marked as a fault run."""
    root = Path(root).resolve()
    asked = Path(os.environ.get("RINGPHASE_ROOT", root)).resolve()
    run = "main" if asked == root else "fault"
    folder = record_folder(root)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{run}.{bench}.{corner}.{temp:g}.{os.getpid()}.{time.monotonic_ns()}.txt"
    path.write_text(f"{run} {bench} {corner} {temp:g} {seconds:.1f}\n")
    return path


def read_records(folder):
    """Every recorded call as (run, bench, corner, temp, seconds); a garbled record fails."""
    folder = Path(folder)
    files = sorted(folder.glob("*.txt"))
    if not files:
        raise RecordError(f"no bench recorded its CPU time in {folder}")
    rows = []
    for path in files:
        fields = path.read_text().split()
        if len(fields) != 5 or fields[0] not in ("main", "fault"):
            raise RecordError(f"{path}: cannot read {fields}")
        try:
            rows.append((fields[0], fields[1], fields[2], float(fields[3]), float(fields[4])))
        except ValueError:
            raise RecordError(f"{path}: cannot read {fields}") from None
    return rows


def summary(rows):
    """Totals by run and bench, the whole total, and the calls over the per-call limit."""
    by_bench = defaultdict(float)
    for run, bench, _, _, seconds in rows:
        by_bench[(run, bench)] += seconds
    total = sum(row[4] for row in rows)
    over = [row for row in rows if row[4] > CALL_LIMIT_S]
    return dict(by_bench), total, over
