#!/usr/bin/env python3
# =============================================================================
# tracking.py : PFD phase error while the tracker pulls vctrl to vref
# =============================================================================

import math
import os
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import measure  # noqa: E402
import loop  # noqa: E402
import ngspice_run  # noqa: E402
import tracker  # noqa: E402
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

# A core without a vtrack port stands at Kt of twice Kvco, the top of the
# tracking varactor's design range; the larger Kt gives the faster pull and
# so the larger disturbance.
KT_RATIO        = 2.0
KT_STEP_V       = 0.1              # vtrack chord either side of VDD/2 at vctrl0
FB_WIDTH_CYCLES = 17.3             # counters hold fb high about 4.3 ns at 4 GHz
LOCK_SETTLE     = 1.0e-6           # in lock from the release, before the tracker starts
WINDOW          = 2.0e-6           # after the start, past the peak of the loop's response
BASELINE        = 40               # reference cycles before the start
PEAK_BEFORE     = 0.75             # share of the window the largest change must fall inside
PULL_AGREEMENT  = (0.7, 1.3)       # measured over expected vctrl pull by the window's end
STEP_MAX        = loop.STEP_MODEL
MODELS          = ROOT / "benches" / "models"


class TrackingError(RuntimeError):
    pass


# =============================================================================
# Deck
# =============================================================================

def tracker_drivers(vdd, start):
    """track_rst falls and track_en rises at start, 100 ps edges through 1 kohm."""
    edge = loop.EDGE
    return ["* Tracker controls",
            f"Vtrack_rst track_rst_source 0 PWL(0 {vdd:.6g} {start:.9g} {vdd:.6g} "
            f"{start + edge:.9g} 0)",
            "Rtrack_rst track_rst_source track_rst 1k",
            f"Vtrack_en track_en_source 0 PWL(0 0 {start:.9g} 0 {start + edge:.9g} {vdd:.6g})",
            "Rtrack_en track_en_source track_en 1k"]


def deck(title, header, netlist, vdd, point, timing, start, shift_hz, kt):
    """PFD, pump, preset, filter and tracker on transistors; oscillator and divider modelled.

    The run starts in lock at vctrl0: the preset stays off, vctrl and the
    zero node begin at vctrl0, and the reference lands on the fb edges.
    """
    c0, c1, c2, c3 = point["fit"]
    lines = [f"* {title}",
             f".include {header}",
             f".include {netlist}",
             f".include {MODELS / 'vco_track_model.spice'}",
             f".include {MODELS / 'divider_model.spice'}",
             "",
             "* Supplies",
             f"Vsupply vdd 0 {vdd:.6g}"]
    lines += loop.reference(vdd, timing)
    lines += loop.code_drivers(vdd, point)
    lines += loop.control_drivers(vdd, timing["release"], preset_on=False, tracker_held=False)
    lines += tracker_drivers(vdd, start)
    lines += ["* Phase detector, pump, preset, filter and tracker",
              "Xbias ib_cp ib_preset ib_vco ib_buf1 ib_buf2 ib_pre ib_c2c ib_trk vdd 0 bias",
              "Xpfd ref_clk fb pfd_en up upb dn dnb vdd 0 pfd",
              "Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 vctrl ib_cp vdd 0 cp",
              "Xpreset preset3 preset2 preset1 preset0 preset_en vctrl tap_lo tap_hi vref vmid "
              "ib_preset vdd 0 preset",
              "Xlpf vctrl 0 lpf",
              "Xtracker vctrl vref vmid track_en track_rst vtrack track_lo track_hi ib_trk vdd 0 "
              "tracker"]
    lines += loop.wire_loads({"vctrl", "fb", "vtrack"})
    lines += ["", "* Client diodes of the modelled blocks' bias outputs"]
    for client in ("ib_vco", "ib_buf1", "ib_buf2", "ib_pre", "ib_c2c"):
        lines.append(f"X{client}_diode {client} {client} 0 0 {vcolib.CLIENT_DIODE}")
    lines += ["",
              "* Behavioural oscillator and divider",
              f"Xvco tp tn vctrl vtrack phase vdd 0 vco_track_model carrier={loop.F_TARGET:.6g} "
              f"centre={point['centre']:.6g} f0={c0:.9g} f1={c1:.6g} f2={c2:.6g} f3={c3:.6g} "
              f"vlow={point['window'][0]:.6g} vhigh={point['window'][1]:.6g} "
              f"cvar={point['cvar']:.6g} kt={kt:.6g} offset={shift_hz:.9g}",
              f"Xdivider phase p3 p2 p1 p0 s3 s2 s1 s0 cnt_rst_n fb vdd 0 divider_model "
              f"carrier={loop.F_TARGET:.6g} release={loop.T_COUNT + loop.EDGE / 2:.6g} "
              f"latency={loop.MODULUS} delay=0 width={FB_WIDTH_CYCLES:g}",
              "",
              f".ic v(vctrl)={point['vctrl0']:.6g} v(xlpf.zero)={point['vctrl0']:.6g}"]
    vectors = ["v(ref_clk)", "v(fb)", "v(vctrl)", "v(vtrack)", "v(vref)", "v(track_lo)",
               "v(track_hi)"]
    lines += loop.control_block(vectors, timing["stop"], STEP_MAX, loop.SOLVER_OPTIONS)
    return "\n".join(lines) + "\n"


# =============================================================================
# Measurements
# =============================================================================

def fit_frequency(point, vctrl):
    x = min(max(vctrl, point["window"][0]), point["window"][1]) - point["centre"]
    return float(sum(coefficient * x ** power for power, coefficient in enumerate(point["fit"])))


def disturbance(ref, errors, start, baseline=BASELINE):
    """Largest change of the per-cycle phase error after start from its mean before.

    Returns the change, the edge where it falls, the mean before and the
    spread of the cycles before.
    """
    ref = np.asarray(ref, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if ref.ndim != 1 or ref.shape != errors.shape:
        raise TrackingError("reference edges and phase errors must be equal vectors")
    if not (np.all(np.isfinite(ref)) and np.all(np.isfinite(errors))):
        raise TrackingError("reference edges or phase errors are not finite")
    if np.any(np.diff(ref) <= 0):
        raise TrackingError("reference edges are not increasing")
    before = errors[ref < start][-baseline:]
    after = ref >= start
    if np.count_nonzero(ref < start) < baseline:
        raise TrackingError(f"{np.count_nonzero(ref < start)} compared cycles before the start, "
                            f"need {baseline}")
    if np.count_nonzero(after) < 2:
        raise TrackingError("no compared cycles after the start")
    centre = float(np.mean(before))
    change = np.abs(errors[after] - centre)
    peak = int(np.argmax(change))
    return float(change[peak]), float(ref[after][peak]), centre, float(np.ptp(before))


def expected_pull(offset, tau, elapsed):
    """vctrl moved towards vref after elapsed seconds of a single-pole pull."""
    for name, value in (("offset", offset), ("tau", tau), ("elapsed", elapsed)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise TrackingError(f"{name} is not a finite number: {value!r}")
    if tau <= 0 or elapsed < 0:
        raise TrackingError("tau must be positive and elapsed not negative")
    return offset * (1 - math.exp(-elapsed / tau))


def window_mean(time, value, start, stop):
    try:
        return tracker.window_mean(time, value, start, stop)
    except ngspice_run.BenchError as error:
        raise TrackingError(str(error)) from None


# =============================================================================
# Bench
# =============================================================================

def tracking_gain(header, netlist, folder, vdd, point):
    """Kt at the lock, from a vtrack chord on the core, and whether it was measured.

    A core without a vtrack port gets the stand-in of KT_RATIO times Kvco.
    """
    if "vtrack" not in vcolib._subckt_nets(netlist, "vco_core"):
        return KT_RATIO * point["kvco_lock"], 0
    levels = (vdd / 2 - KT_STEP_V, vdd / 2 + KT_STEP_V)
    records = vcolib.point_sweep(header, netlist, folder / "tracking_kt", vdd,
                                 [(point["band"], point["vctrl0"], level) for level in levels],
                                 "kt")
    if len(records) != 2:
        raise TrackingError(f"{len(records)} oscillator records for the Kt chord, not 2")
    kt = (records[1]["frequency_hz"] - records[0]["frequency_hz"]) / (2 * KT_STEP_V)
    if not kt > 0:
        raise TrackingError(f"Kt of {kt / 1e6:.1f} MHz/V: the frequency does not rise with vtrack")
    return kt, 1


def main():
    header, netlist, folder, vdd = loop.environment()
    folder.mkdir(parents=True, exist_ok=True)
    corner = ngspice_run.Corner()

    # Lock point and tracker figures at the corner
    point = loop.operating_point(header, netlist, folder, vdd)
    step = vdd / 30
    sign = 1 if point["preset_code"] < 15 else -1
    point["vctrl0"] = point["preset_v"] + sign * step
    delta = 1e-3
    point["kvco_lock"] = (fit_frequency(point, point["vctrl0"] + delta)
                          - fit_frequency(point, point["vctrl0"] - delta)) / (2 * delta)
    kt, kt_measured = tracking_gain(header, netlist, folder, vdd, point)
    shift = loop.F_TARGET - fit_frequency(point, point["vctrl0"])
    cell = tracker.measure(corner)
    tau = point["kvco_lock"] * cell["ct_f"] / (kt * cell["gm_s"])

    # fb timing with the PFD off, then the run
    prefix = folder / "tracking_prefix"
    never = 1e-3                      # long after the prefix stops; 1 s would print its edge on the same time
    loop.run_ngspice(prefix, deck("tracking prefix: fb timing with the PFD off", header,
                                  netlist, vdd, point, loop.prefix_timing(), never, shift, kt))
    edges, period, width = loop.prefix_edges(prefix, loop.read_wave(prefix, loop.T_RELEASE), vdd)
    timing = loop.timing_after(edges, period, width, 0.0, LOCK_SETTLE + WINDOW)
    start = timing["release"] + LOCK_SETTLE

    run = folder / "tracking_run"
    cpu = loop.run_ngspice(run, deck("tracking run: lock one step off vref, tracker released",
                                     header, netlist, vdd, point, timing, start, shift, kt))
    wave = loop.read_wave(run, timing["stop"])
    ref, errors = loop.phase_errors(wave, vdd, timing)
    change, peak, centre, spread = disturbance(ref, errors, start)
    (run / "phase_error.txt").write_text(
        "reference_edge_s phase_error_ps\n"
        + "".join(f"{edge:.9e} {value * 1e12:.4f}\n" for edge, value in zip(ref, errors)))

    # The quasi-static error only decays after the loop has caught the ramp.
    if peak > start + PEAK_BEFORE * WINDOW:
        raise TrackingError(f"the largest change, {change * 1e12:.2f} ps, falls "
                            f"{(peak - start) * 1e6:.2f} us into the {WINDOW * 1e6:g} us window, "
                            "so it may still grow")

    # Pull against a single pole of time constant tau
    time = wave["time"]
    end = ref[-1]
    vref = window_mean(time, wave["v(vref)"], start - 100e-9, start)
    vctrl_start = window_mean(time, wave["v(vctrl)"], start - 100e-9, start)
    vctrl_end = window_mean(time, wave["v(vctrl)"], end - 100e-9, end)
    vtrack_end = window_mean(time, wave["v(vtrack)"], end - 100e-9, end)
    moved = vctrl_start - vctrl_end
    expected = expected_pull(vctrl_start - vref, tau, end - 50e-9 - start)
    agreement = moved / expected

    figures = {"disturbance_ps": change * 1e12,
               "peak_after_start_us": (peak - start) * 1e6,
               "static_error_ps": abs(centre) * 1e12,
               "baseline_spread_ps": spread * 1e12,
               "vctrl_offset_start_mv": abs(vctrl_start - vref) * 1e3,
               "vctrl_pull_mv": abs(moved) * 1e3,
               "pull_agreement": agreement,
               "vtrack_move_mv": abs(vtrack_end - vdd / 2) * 1e3,
               "kvco_mhz_per_v": point["kvco_lock"] / 1e6,
               "kt_mhz_per_v": kt / 1e6,
               "kt_measured": kt_measured,
               "tau_us": tau * 1e6,
               "window_us": WINDOW * 1e6,
               "tracker_gm_us": cell["gm_s"] * 1e6,
               "tracker_ct_pf": cell["ct_f"] * 1e12,
               "run_cpu_s": cpu}
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if not PULL_AGREEMENT[0] <= agreement <= PULL_AGREEMENT[1]:
        sys.exit(f"tracking: vctrl moved {moved * 1e3:.2f} mV towards vref in the window against "
                 f"{expected * 1e3:.2f} mV from gm, Ct, Kt and Kvco")


if __name__ == "__main__":
    try:
        main()
    except (TrackingError, loop.LoopError, ngspice_run.BenchError, measure.MeasureError,
            vcolib.OscillatorError) as error:
        sys.exit(f"tracking: {error}")
