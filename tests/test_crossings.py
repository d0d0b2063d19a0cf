# ==============================================================================
# test_crossings.py : crossing summary on written run files
# ==============================================================================

import pathlib
import sys

TOOLS = pathlib.Path(__file__).resolve().parents[1] / "tools"
if str(TOOLS) not in sys.path:
    sys.path.insert(0, str(TOOLS))

import crossings  # noqa: E402

CONFIG = """
[[corner]]
name    = "cold"
process = "ss"
vdd     = 1.71
temp    = -40

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.71
temp    = 125

[[spec]]
name   = "speed"
figure = "div.fmax_ghz"
min    = 4.84

[[spec]]
name    = "power"
figure  = "div.power_mw"
max     = 3
corners = ["tt"]

[[spec]]
name   = "errors"
figure = "div.errors"
max    = 0
"""


def write_run(folder, corner, bench, lines, printed=None):
    (folder / corner).mkdir(parents=True, exist_ok=True)
    (folder / corner / f"{bench}.txt").write_text("\n".join(["commit abc1234"] + lines) + "\n")
    if printed is not None:
        run_folder = folder / corner / bench / "spec" / bench / corner
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / "command.log").write_text(printed)


def summary(tmp_path, runs):
    config = tmp_path / "crossings.toml"
    config.write_text(CONFIG)
    folder = tmp_path / "runs"
    for corner, bench, lines, printed in runs:
        write_run(folder, corner, bench, lines, printed)
    return crossings.summarise(str(config), folder, ["cold", "hot"], ["div", "powerup"])


def powerup(corner, current):
    return (corner, "powerup", [f"powerup {corner}: ib_cp_ua={current}", "exit 0"], "")


def test_figures_read_in_full_and_judged(tmp_path):
    out, misses = summary(tmp_path, [
        ("cold", "div", ["div cold: fmax_ghz=4.84, power_mw=3.5 and 1 more", "exit 1"],
         "fmax_ghz = 4.84\npower_mw = 3.5\nerrors = 2\n"),
        ("hot", "div", ["div hot: fmax_ghz=6, power_mw=2, errors=0", "exit 0"], None),
        powerup("cold", 12.1), powerup("hot", 36.2)])
    assert misses == ["row errors at cold: 2 against <= 0"]
    assert any("row at tt only" in line for line in out)


def test_crash_and_time_out_are_failures(tmp_path):
    _, misses = summary(tmp_path, [
        ("cold", "div", ["div cold: the command of bench div exited with 1: no output; see x",
                         "exit 1"], None),
        ("hot", "div", ["div hot: the command of bench div had not finished after 30 minutes",
                        "exit 1"], None),
        powerup("cold", 12.0), powerup("hot", 36.0)])
    assert len(misses) == 2
    assert all("failed" in miss for miss in misses)


def test_missing_run(tmp_path):
    _, misses = summary(tmp_path, [
        ("cold", "div", ["div cold: fmax_ghz=5, power_mw=2, errors=0", "exit 0"], None),
        powerup("cold", 13.0), powerup("hot", 36.0)])
    assert any(miss.startswith("div at hot failed: no run file") for miss in misses)


def test_run_without_exit_status_fails(tmp_path):
    _, misses = summary(tmp_path, [
        ("cold", "div", ["div cold: fmax_ghz=5, power_mw=2, errors=0"], None),
        ("hot", "div", ["div hot: fmax_ghz=5, power_mw=2, errors=0", "exit 0"], None),
        powerup("cold", 12.0), powerup("hot", 36.0)])
    assert misses == ["div at cold failed: run file has no exit status"]
