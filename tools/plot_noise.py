#!/usr/bin/env python3
# =============================================================================
# plot_noise.py : generates plots/phase_noise.png from a model run
# =============================================================================

import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT   = Path(__file__).resolve().parents[1]
OUTPUT = ROOT / "plots" / "phase_noise.png"
CORNER = "ss_125C_1v71"


def latest_run():
    """Newest phase noise table of the model bench at the slow corner under build/."""
    runs = list((ROOT / "build").glob(f"**/spec/model/{CORNER}/phase_noise.csv"))
    if not runs:
        sys.exit(f"no phase_noise.csv of the model bench at {CORNER} under build/; run "
                 f"'signoff sim signoff/denim_tank.toml model --corner {CORNER}' first")
    return max(runs, key=lambda path: path.stat().st_mtime)


def read_table(path):
    """Comment lines, column names and the columns of a phase noise table."""
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    if len(comments) < 3:
        sys.exit(f"{path}: expected a title, a run line and column names")
    names = comments[-1].split(",")
    data = np.loadtxt(path, delimiter=",", comments="#", ndmin=2)
    if data.shape[1] != len(names) or names[0] != "frequency_hz":
        sys.exit(f"{path}: {data.shape[1]} columns, names {names}")
    if not np.all(np.isfinite(data)):
        sys.exit(f"{path}: a value is not finite")
    return comments[1], names, data


def main():
    path = Path(sys.argv[1]) if len(sys.argv) > 1 else latest_run()
    run, names, data = read_table(path)
    f = data[:, 0]

    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for index, name in enumerate(names[1:], start=1):
        label = name.removesuffix("_dbc_hz")
        total = label == "total"
        axes.semilogx(f, data[:, index], label=label, color="black" if total else None,
                      linewidth=1.4 if total else 0.9)
    axes.set_xlim(f[0], f[-1])
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("phase noise at the oscillator (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="lower left")
    axes.set_title(run.replace(", N = ", ",\nN = "), fontsize=7)
    figure.tight_layout()

    # Palette PNG, a third of the size of the full-colour one
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=90)
    buffer.seek(0)
    Image.open(buffer).convert("RGB").quantize(colors=64).save(OUTPUT, optimize=True)
    print(f"wrote {OUTPUT.relative_to(ROOT)} from {path}")


if __name__ == "__main__":
    main()
