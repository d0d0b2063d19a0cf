#!/usr/bin/env python3
# =============================================================================
# crossings.py : figures and misses of the crossing runs
# =============================================================================

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

NUMBER = r"[-+]?(?:[0-9.]+(?:[eE][-+]?[0-9]+)?|nan|inf)"
FIGURE = re.compile(rf"^([A-Za-z_][A-Za-z0-9_]*)=({NUMBER})$")
PRINTED = re.compile(rf"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*({NUMBER})\s*$")
MORE = re.compile(r" and \d+ more$")
ROW = re.compile(r"^row (\S+), (met|missed)\b")


# =============================================================================
# Configuration
# =============================================================================

def load_config(path, seen=None):
    """Corners and rows of a configuration and every file it includes."""
    seen = set() if seen is None else seen
    path = (ROOT / path).resolve()
    if path in seen:
        return [], []
    seen.add(path)
    data = tomllib.loads(path.read_text())
    corners, rows = [], []
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        more_corners, more_rows = load_config(name, seen)
        corners += more_corners
        rows += more_rows
    return corners + data.get("corner", []), rows + data.get("spec", [])


# =============================================================================
# Run files
# =============================================================================

class Run:
    def __init__(self, folder, corner, bench):
        self.corner = corner
        self.bench = bench
        self.commit = ""
        self.figures = {}
        self.failures = []
        self.exit = None
        self.wall_s = None
        self.cpu_s = None

        path = folder / corner / f"{bench}.txt"
        if not path.is_file():
            self.failures.append(f"no run file {path}")
            return
        prefix = f"{bench} {corner}: "
        for line in path.read_text().splitlines():
            if line.startswith("commit "):
                self.commit = line[len("commit "):]
            elif line.startswith("exit "):
                self.exit = int(line.split()[1])
            elif line.startswith(prefix):
                self._figures_or_failure(line[len(prefix):])
        if self.exit is None:
            self.failures.append("run file has no exit status")
        if not self.figures and not self.failures:
            self.failures.append(f"no figures printed (exit {self.exit})")

        # signoff shortens a long figure line, so every figure is read
        # again from what the bench printed
        run_folder = folder / corner / bench / "spec" / bench / corner
        log = run_folder / "command.log"
        if self.figures and log.is_file():
            for line in log.read_text().splitlines():
                match = PRINTED.match(line)
                if match:
                    self.figures[match.group(1)] = float(match.group(2))
        timing = run_folder / "timing.json"
        if timing.is_file():
            record = json.loads(timing.read_text())
            self.wall_s, self.cpu_s = record["wall_s"], record["cpu_s"]

    def _figures_or_failure(self, text):
        pairs = [FIGURE.match(item) for item in MORE.sub("", text).split(", ")]
        if all(pairs):
            self.figures.update({match.group(1): float(match.group(2)) for match in pairs})
        else:
            self.failures.append(text)

    @property
    def failed(self):
        return bool(self.failures)


# =============================================================================
# Judgement
# =============================================================================

def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f">= {row['min']:g}")
    if "max" in row:
        parts.append(f"<= {row['max']:g}")
    return " and ".join(parts)


def meets(row, value):
    if value != value:
        return False
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    if "max" in row and "min" not in row and row["max"] >= 0 and value < 0:
        return False
    return True


def number(value):
    return f"{value:.4g}" if value is not None else "-"


def table(header, lines):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *lines)]
    out = ["  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip()]
    out.append("  ".join("-" * width for width in widths))
    out += ["  ".join(str(cell).ljust(width) for cell, width in zip(line, widths)).rstrip()
            for line in lines]
    return out


# =============================================================================
# Summary
# =============================================================================

def summarise(config, folder, corner_names, bench_names):
    _, rows = load_config(config)
    runs = {(bench, corner): Run(folder, corner, bench)
            for bench in bench_names for corner in corner_names}
    misses = []
    out = []

    # run status
    commits = sorted({run.commit for run in runs.values() if run.commit})
    out += [f"Crossing runs of {config}, commit {', '.join(commits) or 'unknown'}", ""]
    lines = []
    for (bench, corner), run in runs.items():
        status = "failed: " + "; ".join(run.failures) if run.failed else "ran"
        lines.append([bench, corner, status, number(run.wall_s), number(run.cpu_s)])
        if run.failed:
            misses.append(f"{bench} at {corner} failed: {'; '.join(run.failures)}")
    out += table(["bench", "corner", "status", "wall s", "CPU s"], lines) + [""]

    # every figure
    for bench in bench_names:
        names = []
        for corner in corner_names:
            names += [name for name in runs[(bench, corner)].figures if name not in names]
        if not names:
            continue
        lines = [[name] + [number(runs[(bench, corner)].figures.get(name)) for corner in corner_names]
                 for name in names]
        out += [f"Figures of {bench}", ""]
        out += table(["figure"] + corner_names, lines) + [""]

    # rows against their limits
    lines = []
    for row in rows:
        bench, _, name = row["figure"].partition(".")
        if bench not in bench_names:
            continue
        if "samples" in row:
            lines.append([row["name"], limit_text(row)] + ["not run"] * len(corner_names)
                         + ["mismatch samples left out"])
            continue
        note = []
        if row.get("stretch"):
            note.append("stretch")
        if "corners" in row:
            note.append("row at " + ", ".join(row["corners"]) + " only")
        judged = not note
        cells = []
        for corner in corner_names:
            run = runs[(bench, corner)]
            value = run.figures.get(name)
            if value is None:
                cells.append("failed" if run.failed else "absent")
                if not run.failed:
                    misses.append(f"row {row['name']} at {corner}: {row['figure']} not printed")
                continue
            good = meets(row, value)
            cells.append(number(value) + ("" if good else " MISS"))
            if judged and not good:
                misses.append(f"row {row['name']} at {corner}: {number(value)} "
                              f"{row.get('unit', '')} against {limit_text(row)}".replace("  ", " "))
        lines.append([row["name"], limit_text(row)] + cells + [", ".join(note)])
    out += ["Rows at the crossings (MISS beside a figure outside the row's limit)", ""]
    out += table(["row", "limit"] + corner_names + ["note"], lines) + [""]

    out += [f"Misses and failures: {len(misses)}"] + [f"  {miss}" for miss in misses]
    return out, misses


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("config")
    parser.add_argument("folder", type=Path)
    parser.add_argument("--corners", required=True)
    parser.add_argument("--benches", required=True)
    parser.add_argument("--summary", type=Path)
    args = parser.parse_args()

    out, misses = summarise(args.config, args.folder, args.corners.split(), args.benches.split())
    text = "\n".join(out) + "\n"
    print(text, end="")
    if args.summary:
        args.summary.write_text(text)
    sys.exit(1 if misses else 0)


if __name__ == "__main__":
    main()
