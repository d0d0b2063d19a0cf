#!/usr/bin/env python3
# =============================================================================
# osc_noise.py : oscillator phase noise from kicks and .noise
# =============================================================================

import argparse
import math
import re
import resource
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from denim import isf, measure  # noqa: E402
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

COIL = ROOT / "cells" / "coil.spice"

# Period run
PERIOD_STOP_S     = 30e-9     # start-up and most of the slow settling
PERIOD_CYCLES     = 16

# Kick run
STEPS_PER_CYCLE   = 200       # trap, jitter-grade
SETTLE_S          = 30e-9     # before the first kick
KICK_SPACING      = 10        # cycles from one kick to the next
KICK_WIDTH_S      = 4e-12     # triangle base
KICK_SHARE        = 0.004     # kick charge over q_max
KICKS_EACH        = 20        # into tp and into tn, alternately
LINEARITY_KICKS   = 4         # into tp at twice the charge
WINDOW_CYCLES     = 4         # crossings averaged before the next kick
GOLDEN            = (math.sqrt(5) - 1) / 2
HARMONICS         = 6

# Noise runs
BIAS_POINTS       = 16        # over one cycle
NOISE_START_HZ    = 1e3
NOISE_STOP_HZ     = 1e10
NOISE_PER_DECADE  = 10
FLICKER_BAND      = (1e3, 1e6)
FIT_LIMIT         = 0.25      # largest relative misfit of a flicker fit

SPICE_VALUE = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?", re.IGNORECASE)
SCALE       = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
               "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SOLVER      = re.compile(r"Using (\S+) .*as Direct Linear Solver")


class OscillatorNoiseError(vcolib.OscillatorError):
    pass


# =============================================================================
# Coil
# =============================================================================

def spice_value(text):
    match = SPICE_VALUE.match(text.strip())
    if not match:
        raise OscillatorNoiseError(f"not a SPICE value: {text!r}")
    suffix = match.group(2).lower() if match.group(2) else None
    return float(match.group(1)) * SCALE[suffix]


def coil_inductance(path=COIL):
    """Sum of the inductors of the coil's pi model, in H."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    body = re.search(r"^\s*\.subckt\s+coil\b(.*?)^\s*\.ends", text,
                     re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise OscillatorNoiseError(f"{path}: no coil subcircuit")
    values = [spice_value(line.split()[3]) for line in body.group(1).splitlines()
              if line.strip()[:1].lower() == "l"]
    if not values:
        raise OscillatorNoiseError(f"{path}: the coil holds no inductor")
    return sum(values)


# =============================================================================
# Kick run
# =============================================================================

def kick_plan(period):
    """Time, node and charge scale of every kick.

    Kicks alternate between tp and tn, with the linearity kicks spread among
    them. Each lands a golden-ratio step further round the cycle, so the
    phases fill the cycle however far the period estimate is off.
    """
    nodes = ["tp" if index % 2 == 0 else "tn" for index in range(2 * KICKS_EACH)]
    scales = [1.0] * len(nodes)
    step = len(nodes) // LINEARITY_KICKS
    for count in range(LINEARITY_KICKS):
        position = (count + 1) * (step + 1) - 1
        nodes.insert(position, "tp")
        scales.insert(position, 2.0)
    plan = []
    for index, (node, scale) in enumerate(zip(nodes, scales)):
        start = SETTLE_S + (index * KICK_SPACING + (index * GOLDEN) % 1.0) * period
        plan.append((start, node, scale))
    return plan


def _pwl(kicks, peak):
    points = ["0 0"]
    for start, _, scale in kicks:
        points += [f"{start:.9e} 0",
                   f"{start + KICK_WIDTH_S / 2:.9e} {peak * scale:.6e}",
                   f"{start + KICK_WIDTH_S:.9e} 0"]
    return "\n+ ".join(points)


def _kick_deck(header, netlist, vdd, temp, band, vctrl, period, plan, peak, stop):
    lines = vcolib._preamble(f"oscillator kicks: band {band}, vctrl {vctrl:.4f} V, "
                             f"vdd {vdd:.4f} V", header, netlist, vdd, temp)
    lines += ["",
              "* Oscillator with buffers and loads",
              ".subckt kick_oscillator tp tn"]
    lines += vcolib._oscillator_body(netlist, vdd, band, vctrl, True, stand_in=True)
    lines += [".ends kick_oscillator",
              "",
              "* Kicked copy and reference copy",
              "* Both copies share one time grid and its breakpoints, so the step error",
              "* of each kick's edges leaves their crossing times alike.",
              "Xkicked    kicked_p    kicked_n    kick_oscillator",
              "Xreference reference_p reference_n kick_oscillator"]
    for node in ("tp", "tn"):
        kicks = [kick for kick in plan if kick[1] == node]
        suffix = "p" if node == "tp" else "n"
        lines += [f"Ikick_{suffix} 0 kicked_{suffix} PWL(", "+ " + _pwl(kicks, peak) + ")"]

    half, kick = vdd / 2, vcolib.KICK_V
    window_start = plan[0][0] - (WINDOW_CYCLES + 2) * period
    lines += ["",
              "* Start-up",
              f".ic v(kicked_p)={half + kick / 2:.6g} v(kicked_n)={half - kick / 2:.6g} "
              f"v(reference_p)={half + kick / 2:.6g} v(reference_n)={half - kick / 2:.6g}",
              ".option method=trap",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              "save v(kicked_p) v(kicked_n) v(reference_p) v(reference_n)",
              f"tran 1p {stop:.9e} {window_start:.9e} {period / STEPS_PER_CYCLE:.6g}",
              "wrdata wave.txt v(kicked_p) v(kicked_n) v(reference_p) v(reference_n)",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def _crossings(wave, copy):
    time = wave["time"]
    difference = wave[f"v({copy}_p)"] - wave[f"v({copy}_n)"]
    return (measure.edges(time, difference, 0.0, "both"),
            measure.edges(time, difference, 0.0, "rise"), difference)


def kick_response(wave, plan, period):
    """Phase step of every kick, the kicked copy's phase before it and the swing."""
    both_ref, rising_ref, difference = _crossings(wave, "reference")
    both_kicked, _, _ = _crossings(wave, "kicked")
    if rising_ref.size < 3:
        raise OscillatorNoiseError("the reference copy is not oscillating")
    period = float(np.mean(np.diff(rising_ref)))

    # Offsets before the first kick and before each next one
    ends = [kick[0] for kick in plan[1:]] + [plan[-1][0] + KICK_SPACING * period]
    guard = KICK_WIDTH_S + period / 8
    offsets = [isf.crossing_offset(both_ref, both_kicked,
                                   start - guard - WINDOW_CYCLES * period, start - guard)
               for start in [plan[0][0]] + ends]
    phases = -2 * np.pi * np.array(offsets) / period
    steps = np.diff(phases)

    # Kick phase in the kicked copy's own cycle
    centres = np.array([kick[0] + KICK_WIDTH_S / 2 for kick in plan])
    kick_phases = np.mod(isf.phase_of(centres, rising_ref) + phases[:-1], 2 * np.pi)

    time = wave["time"]
    span = (time >= plan[0][0] - WINDOW_CYCLES * period) & (time <= plan[0][0])
    amplitude = float(np.ptp(difference[span])) / 2
    return {"phase": kick_phases, "step": steps, "start_offset_s": offsets[0],
            "period": period, "amplitude": amplitude, "rising": rising_ref,
            "difference": difference}


def bias_points(wave, rising):
    """Tank voltages of the reference copy at BIAS_POINTS phases of its last cycle."""
    start, stop = rising[-2], rising[-1]
    phase = 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS
    times = start + (stop - start) * phase / (2 * np.pi)
    return (phase,
            np.interp(times, wave["time"], wave["v(reference_p)"]),
            np.interp(times, wave["time"], wave["v(reference_n)"]))


# =============================================================================
# Noise runs
# =============================================================================

# Ideal sources hold tp and tn at each bias point, so every device sees the
# tank voltages of that instant and its noise current flows into them. The
# rest of the circuit takes its DC state for those voltages.
OUTPUTS = {"p": "v(sense_p)", "n": "v(sense_n)", "d": "v(sense_p,sense_n)"}


def _noise_deck(header, netlist, vdd, temp, band, vctrl, tank_p, tank_n):
    lines = vcolib._preamble(f"oscillator noise sources: band {band}, vctrl {vctrl:.4f} V, "
                             f"vdd {vdd:.4f} V", header, netlist, vdd, temp)
    body = vcolib._oscillator_body(netlist, vdd, band, vctrl, True, stand_in=True)
    lines += [line + " ac 1" if line.startswith("Vctrl ") else line for line in body]
    lines += ["",
              "* Held tank and current sensing",
              f"Vhold_p tp 0 dc {tank_p[0]:.9g}",
              f"Vhold_n tn 0 dc {tank_n[0]:.9g}",
              "Hsense_p sense_p 0 Vhold_p 1",
              "Hsense_n sense_n 0 Vhold_n 1",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames"]
    analysis = 0
    for point, (level_p, level_n) in enumerate(zip(tank_p, tank_n)):
        lines += ["",
                  f"* Bias point {point}",
                  f"alter vhold_p dc = {level_p:.9g}",
                  f"alter vhold_n dc = {level_n:.9g}"]
        for key, output in OUTPUTS.items():
            analysis += 1
            lines += [f"noise {output} vctrl dec {NOISE_PER_DECADE} "
                      f"{NOISE_START_HZ:g} {NOISE_STOP_HZ:g}",
                      f"wrdata {_noise_file(point, key)} noise{2 * analysis - 1}.onoise_spectrum"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _noise_file(point, key):
    return f"noise{point:02d}_{key}.txt"


def read_noise(folder, points):
    """Current noise densities in A^2/Hz, keyed (point, output)."""
    spectra = {}
    for point in range(points):
        for key in OUTPUTS:
            data = measure.read_wrdata(folder / _noise_file(point, key))
            names = list(data)
            if len(names) != 2 or names[0] != "frequency":
                raise OscillatorNoiseError(f"{folder / _noise_file(point, key)}: columns {names}")
            spectra[(point, key)] = (data["frequency"], data[names[1]] ** 2)
    return spectra


def source_terms(spectra, points, f0):
    """White densities at the carrier and flicker coefficients of each point.

    Returns arrays keyed pp, nn and pn (cross density of the two currents),
    each a pair (white at f0, flicker b), and the worst flicker misfit.
    """
    white = {key: np.zeros(points) for key in OUTPUTS}
    flicker = {key: np.zeros(points) for key in OUTPUTS}
    misfit = 0.0
    for point in range(points):
        for key in OUTPUTS:
            f, psd = spectra[(point, key)]
            band = (f >= FLICKER_BAND[0] * 0.999) & (f <= FLICKER_BAND[1] * 1.001)
            a, b = isf.fit_white_flicker(f[band], psd[band])
            misfit = max(misfit, isf.fit_misfit(f[band], psd[band], a, b))
            white[key][point] = isf.density_at(f, psd, f0)
            flicker[key][point] = b
    terms = {}
    for values, name in ((white, "white"), (flicker, "flicker")):
        cross = (values["p"] + values["n"] - values["d"]) / 2
        terms[name] = {"pp": values["p"], "nn": values["n"], "pn": cross}
    return terms, misfit


# =============================================================================
# Oscillator source
# =============================================================================

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator_source(header, netlist, folder, vdd, temp, band, vctrl, f):
    """Free-running phase noise of the oscillator, an estimate from its ISF and .noise.

    Returns white, flicker and total S_phi (rad^2/Hz, one-sided, at the
    oscillator) on the grid f, and a dict of figures.
    """
    folder = Path(folder)
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise OscillatorNoiseError("offset grid must be positive and increasing")
    cpu_start = _cpu()

    # Period estimate
    estimate = _period_estimate(header, netlist, folder, vdd, temp, band, vctrl)

    # Kick run
    plan = kick_plan(1 / estimate)
    stop = plan[-1][0] + (KICK_SPACING + 1) / estimate
    inductance = coil_inductance()
    q_guess = 1.0 / ((2 * np.pi * estimate) ** 2 * inductance)
    peak = 2 * KICK_SHARE * q_guess * _amplitude_guess(vdd) / KICK_WIDTH_S
    deck = _kick_deck(header, netlist, vdd, temp, band, vctrl, 1 / estimate, plan, peak, stop)
    try:
        wave = vcolib._simulate(folder / "kicks", deck, temp)
        response = kick_response(wave, plan, 1 / estimate)
    except measure.MeasureError as error:
        raise OscillatorNoiseError(f"{folder / 'kicks'}: {error}") from None
    except isf.IsfError as error:
        raise OscillatorNoiseError(f"{folder / 'kicks'}: {error}") from None

    f0 = 1 / response["period"]
    q_max = response["amplitude"] / ((2 * np.pi * f0) ** 2 * inductance)
    charges = np.array([peak * scale * KICK_WIDTH_S / 2 for _, _, scale in plan])
    gamma = isf.isf_samples(response["step"], charges, q_max)
    nodes = np.array([node for _, node, _ in plan])
    scales = np.array([scale for _, _, scale in plan])

    # ISF of each node, differential and common mode
    single_p = (nodes == "tp") & (scales == 1.0)
    single_n = nodes == "tn"
    fit_p = isf.fourier_fit(response["phase"][single_p], gamma[single_p], HARMONICS)
    fit_n = isf.fourier_fit(response["phase"][single_n], gamma[single_n], HARMONICS)
    differential, common = fit_p - fit_n, fit_p + fit_n
    scale = max(np.max(np.abs(gamma[single_p])), np.max(np.abs(gamma[single_n])))
    residual = max(
        np.max(np.abs(isf.isf_value(fit_p, response["phase"][single_p]) - gamma[single_p])),
        np.max(np.abs(isf.isf_value(fit_n, response["phase"][single_n]) - gamma[single_n])))
    double = scales == 2.0
    linearity = np.max(np.abs(isf.isf_value(fit_p, response["phase"][double]) - gamma[double]))
    grid = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    symmetry = np.max(np.abs(isf.isf_value(fit_n, grid + np.pi) - isf.isf_value(fit_p, grid)))

    # Noise runs at the bias points
    phase, tank_p, tank_n = bias_points(wave, response["rising"])
    noise_folder = folder / "noise"
    deck = _noise_deck(header, netlist, vdd, temp, band, vctrl, tank_p, tank_n)
    outputs = [_noise_file(point, key) for point in range(BIAS_POINTS) for key in OUTPUTS]
    log = vcolib._run_deck(noise_folder, deck, temp, outputs)
    solvers = set(SOLVER.findall(log))
    if solvers != {"SPARSE"}:
        raise OscillatorNoiseError(f"{noise_folder}: .noise ran on {sorted(solvers) or 'no'} "
                                   "solver, needs SPARSE")
    try:
        terms, misfit = source_terms(read_noise(noise_folder, BIAS_POINTS), BIAS_POINTS, f0)
    except (measure.MeasureError, isf.IsfError) as error:
        raise OscillatorNoiseError(f"{noise_folder}: {error}") from None
    if misfit > FIT_LIMIT:
        raise OscillatorNoiseError(f"{noise_folder}: white plus flicker fit misses by "
                                   f"{100 * misfit:.0f}% in {FLICKER_BAND} Hz")

    # Phase noise
    gamma_p, gamma_n = isf.isf_value(fit_p, phase), isf.isf_value(fit_n, phase)
    white = terms["white"]
    weighted = (gamma_p ** 2 * white["pp"] + gamma_n ** 2 * white["nn"]
                + 2 * gamma_p * gamma_n * white["pn"])
    flicker = terms["flicker"]
    common_b = np.maximum((flicker["pp"] + flicker["nn"] + 2 * flicker["pn"]) / 4, 0)
    differential_b = np.maximum((flicker["pp"] + flicker["nn"] - 2 * flicker["pn"]) / 4, 0)
    gamma_c, gamma_d = gamma_p + gamma_n, gamma_p - gamma_n

    # The two modes' flicker is taken with the sign that adds.
    flicker_weight = (abs(np.mean(gamma_c * np.sqrt(common_b)))
                      + abs(np.mean(gamma_d * np.sqrt(differential_b)))) ** 2

    white_max = float(np.max((white["pp"] + white["nn"] - 2 * white["pn"]) / 4))
    s_white = isf.white_phase_noise(f, 1.0, float(np.mean(weighted)), q_max)
    s_flicker = isf.flicker_phase_noise(f, 1.0, flicker_weight, q_max)
    total = s_white + s_flicker

    figures = {
        "frequency_ghz":        f0 / 1e9,
        "tank_amplitude_v":     response["amplitude"],
        "q_max_fc":             q_max * 1e15,
        "gamma_rms":            isf.isf_rms(differential),
        "gamma_dc":             isf.isf_dc(differential),
        "gamma_cm_rms":         isf.isf_rms(common),
        "gamma_cm_dc":          isf.isf_dc(common),
        "gamma_eff_rms":        math.sqrt(float(np.mean(weighted)) / white_max),
        "white_current_pa2_hz": white_max * 1e24,
        "flicker_corner_khz":   isf.corner_1f3(1.0, 1.0, float(np.mean(weighted)),
                                               flicker_weight) / 1e3,
        "l_1mhz_dbc_hz":        _level_at(1e6, float(np.mean(weighted)), flicker_weight, q_max),
        "l_10mhz_dbc_hz":       _level_at(10e6, float(np.mean(weighted)), flicker_weight, q_max),
        "isf_fit_residual_pct": 100 * residual / scale,
        "isf_linearity_pct":    100 * linearity / scale,
        "isf_symmetry_pct":     100 * symmetry / scale,
        "isf_start_offset_fs":  abs(response["start_offset_s"]) * 1e15,
        "noise_fit_misfit_pct": 100 * misfit,
        "cpu_s":                _cpu() - cpu_start,
    }
    _write_isf(folder, response, gamma, nodes, scales, fit_p, fit_n)
    return {"white": s_white, "flicker": s_flicker, "total": total, "figures": figures}


def _level_at(offset, white, flicker, q_max):
    point = np.array([offset])
    s_phi = (isf.white_phase_noise(point, 1.0, white, q_max)
             + isf.flicker_phase_noise(point, 1.0, flicker, q_max))
    return float(isf.ssb_dbc(s_phi)[0])


def _amplitude_guess(vdd):
    # Differential peak of about two thirds of the supply, from the vco bench
    return 2 * vdd / 3


def _period_estimate(header, netlist, folder, vdd, temp, band, vctrl):
    """Frequency from a short run at the vco bench's step, in Hz."""
    point = vcolib.oscillator_run(header, netlist, folder, vdd, band, vctrl, "period",
                                  loads=True, temp=temp)
    return point["frequency_hz"]


def _write_isf(folder, response, gamma, nodes, scales, fit_p, fit_n):
    lines = ["# osc_noise.py: ISF samples of the kick run",
             "phase_rad node charge_scale phase_step_rad gamma fit"]
    for phase, node, scale, step, value in zip(response["phase"], nodes, scales,
                                               response["step"], gamma):
        fit = fit_p if node == "tp" else fit_n
        lines.append(f"{phase:.6f} {node} {scale:g} {step:.6e} {value:.6e} "
                     f"{float(isf.isf_value(fit, phase)[0]):.6e}")
    (folder / "isf.txt").write_text("\n".join(lines) + "\n")


# =============================================================================
# One-off run
# =============================================================================

def main():
    parser = argparse.ArgumentParser(description="oscillator phase noise at one lock point")
    parser.add_argument("--header", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--folder", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--temp", type=float, required=True)
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    args = parser.parse_args()

    grid = np.geomspace(1e3, 100e6, 201)
    result = oscillator_source(args.header, args.netlist, Path(args.folder), args.vdd,
                               args.temp, args.band, args.vctrl, grid)
    for name, value in result["figures"].items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except vcolib.OscillatorError as error:
        sys.exit(f"osc_noise: {error}")
