#!/usr/bin/env python3
# =============================================================================
# bench_times.py : wall and CPU time of every bench run
# =============================================================================

import json
import sys
from collections import defaultdict
from pathlib import Path


def main():
    root = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/denim_tank")
    if not root.is_dir():
        sys.exit(f"no sign-off run folder at {root}")

    runs = defaultdict(list)
    for path in sorted(root.rglob("timing.json")):
        record = json.loads(path.read_text())
        bench = path.relative_to(root).parts[1] if len(path.relative_to(root).parts) > 2 else record["bench"]
        runs[bench].append(record)
    if not runs:
        sys.exit(f"no timing.json under {root}: no bench ran through benches/timed.py")

    print(f"{'bench':<16}{'runs':>6}{'wall s':>12}{'longest s':>12}{'CPU s':>12}{'CPU min':>10}")
    total_cpu = 0.0
    for bench, records in sorted(runs.items()):
        wall = sum(r["wall_s"] for r in records)
        longest = max(r["wall_s"] for r in records)
        cpu = sum(r["cpu_s"] for r in records)
        total_cpu += cpu
        print(f"{bench:<16}{len(records):>6}{wall:>12.1f}{longest:>12.1f}{cpu:>12.1f}{cpu / 60:>10.1f}")
    print(f"{'all':<16}{sum(len(r) for r in runs.values()):>6}{'':>12}{'':>12}{total_cpu:>12.1f}{total_cpu / 60:>10.1f}")


if __name__ == "__main__":
    main()
