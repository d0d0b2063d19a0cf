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
from denim import isf, measure, noise  # noqa: E402
import vcolib  # noqa: E402

# =============================================================================
# Settings
# =============================================================================

COIL               = ROOT / "cells" / "coil.spice"

# Injection run, at the vco bench's step
INJECTION_A        = 20e-6     # into each tank node, 0.8% of the tail current
INJECTION_STOP_S   = 80e-9     # slow bias and bank nodes settle in 40 to 60 ns
INJECTION_WINDOW_S = 8e-9      # two windows, the last one measured
MIN_CYCLES         = 16

# Kick run
STEPS_PER_CYCLE    = 200       # trap, jitter-grade
SETTLE_S           = 30e-9     # before the first kick
KICK_SPACING       = 10        # cycles from one kick to the next
KICK_WIDTH_S       = 4e-12     # triangle base
KICK_SHARE         = 0.004     # kick charge over q_max
KICKS_EACH         = 20        # into tp and into tn, alternately
LINEARITY_KICKS    = 4         # into tp at twice the charge
WINDOW_CYCLES      = 4         # crossings averaged before the next kick
STRATUM_STEP       = 7         # coprime to KICKS_EACH
HARMONICS          = 4

# Noise runs
BIAS_POINTS        = 16        # over one cycle
NOISE_START_HZ     = 1e3
NOISE_STOP_HZ      = 1e10
NOISE_PER_DECADE   = 10

SPICE_VALUE        = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?",
                                re.IGNORECASE)
SCALE              = {None: 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
                      "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SOLVER             = re.compile(r"Using (\S+) .*as Direct Linear Solver")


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
# Two-copy runs
# =============================================================================

# A perturbed copy of the oscillator runs beside an untouched reference copy
# in one deck. Both share one time grid and its breakpoints, so the step
# error of each kick's edges leaves their crossing times alike.
#
# The buffers drive the kit nfet pairs that stand in for the prescaler and
# cml2cmos inputs. With the cells in their place at ss_125C_1v71, L moved by
# 0.2 dB at 1 and 10 MHz for three times the CPU.
COPIES = ("perturbed", "reference")


def _pair_deck(title, header, netlist, vdd, temp, band, vctrl, sources, stop, start, step):
    lines = vcolib._preamble(title, header, netlist, vdd, temp)
    lines += ["",
              "* Oscillator with buffers and loads",
              ".subckt pair_oscillator tp tn"]
    lines += vcolib._oscillator_body(netlist, vdd, band, vctrl, True, stand_in=True)
    lines += [".ends pair_oscillator",
              "",
              "* Perturbed and reference copies"]
    lines += [f"X{copy} {copy}_p {copy}_n pair_oscillator" for copy in COPIES]
    lines += sources

    half, kick = vdd / 2, vcolib.KICK_V
    start_up = " ".join(f"v({copy}_p)={half + kick / 2:.6g} v({copy}_n)={half - kick / 2:.6g}"
                        for copy in COPIES)
    vectors = " ".join(f"v({copy}_{side})" for copy in COPIES for side in "pn")
    lines += ["",
              "* Start-up",
              f".ic {start_up}",
              ".option method=trap",
              "",
              ".control",
              "set num_threads=1",
              "set wr_singlescale",
              "set wr_vecnames",
              "set numdgt=12",
              f"save {vectors}",
              f"tran 1p {stop:.9e} {start:.9e} {step:.6g}",
              f"wrdata wave.txt {vectors}",
              "quit",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def _crossings(wave, copy):
    time = wave["time"]
    difference = wave[f"v({copy}_p)"] - wave[f"v({copy}_n)"]
    return (measure.edges(time, difference, 0.0, "both"),
            measure.edges(time, difference, 0.0, "rise"), difference)


def _pair_run(folder, deck, temp):
    try:
        wave = vcolib._simulate(folder, deck, temp)
        crossings = {copy: _crossings(wave, copy) for copy in COPIES}
    except measure.MeasureError as error:
        raise OscillatorNoiseError(f"{folder}: {error}") from None
    if crossings["reference"][1].size < MIN_CYCLES + 1:
        raise OscillatorNoiseError(f"{folder}: the reference copy is not oscillating")
    return wave, crossings


# =============================================================================
# Injection run
# =============================================================================

# The same DC current into tp and tn of the perturbed copy moves its
# frequency by Gamma_cm_dc I / q_max once every slow node has settled, which
# the kicks, a few ns apart, can not wait for.

def injection_run(header, netlist, folder, vdd, temp, band, vctrl, current):
    """Period and settled common-mode sensitivity (rad/s per A into each node)."""
    sources = ["", "* DC injection"]
    sources += [f"Iinject_{side} 0 perturbed_{side} dc {current:.6g}" for side in "pn"]
    deck = _pair_deck(f"oscillator injection: band {band}, vctrl {vctrl:.4f} V, vdd {vdd:.4f} V",
                      header, netlist, vdd, temp, band, vctrl, sources, INJECTION_STOP_S,
                      INJECTION_STOP_S - 2 * INJECTION_WINDOW_S, vcolib.MAXSTEP_S)
    _, crossings = _pair_run(folder, deck, temp)

    # Phase slope of the perturbed copy in each of the last two windows
    slopes = []
    for index in (1, 0):
        stop = INJECTION_STOP_S - index * INJECTION_WINDOW_S
        rising = {copy: crossings[copy][1] for copy in COPIES}
        inside = {copy: times[(times >= stop - INJECTION_WINDOW_S) & (times <= stop)]
                  for copy, times in rising.items()}
        counts = {copy: times.size for copy, times in inside.items()}
        if min(counts.values()) < MIN_CYCLES:
            raise OscillatorNoiseError(f"{folder}: rising crossings in the window {counts}")
        periods = {copy: float(np.polyfit(np.arange(times.size), times, 1)[0])
                   for copy, times in inside.items()}
        slopes.append(2 * np.pi * (1 / periods["perturbed"] - 1 / periods["reference"]))
    return {"period": periods["reference"],
            "sensitivity": slopes[-1] / current,
            "settling": abs(slopes[-1] - slopes[0]) / abs(slopes[-1])}


# =============================================================================
# Kick run
# =============================================================================

def kick_plan(period):
    """Time, node and charge scale of every kick.

    Kicks alternate between tp and tn, with the linearity kicks spread among
    them. Each node's kicks fill their own strata of the cycle in a
    scrambled order, so an error in the period moves every phase by a
    different amount and leaves no large gap.
    """
    nodes, fractions = [], []
    for index in range(KICKS_EACH):
        stratum = (index * STRATUM_STEP) % KICKS_EACH
        nodes += ["tp", "tn"]
        fractions += [(stratum + 0.25) / KICKS_EACH, (stratum + 0.75) / KICKS_EACH]
    scales = [1.0] * len(nodes)
    step = len(nodes) // LINEARITY_KICKS
    for count in range(LINEARITY_KICKS):
        position = (count + 1) * (step + 1) - 1
        nodes.insert(position, "tp")
        fractions.insert(position, (count + 0.5) / LINEARITY_KICKS)
        scales.insert(position, 2.0)
    return [(SETTLE_S + (index * KICK_SPACING + fraction) * period, node, scale)
            for index, (node, fraction, scale) in enumerate(zip(nodes, fractions, scales))]


def _pwl(kicks, peak):
    points = ["0 0"]
    for start, _, scale in kicks:
        points += [f"{start:.9e} 0",
                   f"{start + KICK_WIDTH_S / 2:.9e} {peak * scale:.6e}",
                   f"{start + KICK_WIDTH_S:.9e} 0"]
    return "\n+ ".join(points)


def kick_run(header, netlist, folder, vdd, temp, band, vctrl, period, peak):
    """Phase step, phase and charge of every kick, and the reference waveform."""
    plan = kick_plan(period)
    sources = ["", "* Kicks"]
    for node, side in (("tp", "p"), ("tn", "n")):
        kicks = [kick for kick in plan if kick[1] == node]
        sources += [f"Ikick_{side} 0 perturbed_{side} PWL(", "+ " + _pwl(kicks, peak) + ")"]
    stop = plan[-1][0] + (KICK_SPACING + 1) * period
    start = plan[0][0] - (WINDOW_CYCLES + 2) * period
    deck = _pair_deck(f"oscillator kicks: band {band}, vctrl {vctrl:.4f} V, vdd {vdd:.4f} V",
                      header, netlist, vdd, temp, band, vctrl, sources, stop, start,
                      period / STEPS_PER_CYCLE)
    wave, crossings = _pair_run(folder, deck, temp)
    both_ref, rising_ref, difference = crossings["reference"]
    both_kicked = crossings["perturbed"][0]
    period = float(np.mean(np.diff(rising_ref)))

    # Offsets before the first kick and before each next one
    ends = [kick[0] for kick in plan[1:]] + [plan[-1][0] + KICK_SPACING * period]
    guard = KICK_WIDTH_S + period / 8
    try:
        offsets = [isf.crossing_offset(both_ref, both_kicked,
                                       start - guard - WINDOW_CYCLES * period, start - guard)
                   for start in [plan[0][0]] + ends]
        phases = isf.phase_shift(offsets, period)

        # Kick phase in the kicked copy's own cycle
        centres = np.array([kick[0] + KICK_WIDTH_S / 2 for kick in plan])
        kick_phases = np.mod(isf.phase_of(centres, rising_ref) + phases[:-1], 2 * np.pi)
    except isf.IsfError as error:
        raise OscillatorNoiseError(f"{folder}: {error}") from None

    time = wave["time"]
    span = (time >= plan[0][0] - WINDOW_CYCLES * period) & (time <= plan[0][0])
    return {"phase": kick_phases, "step": np.diff(phases), "start_offset_s": offsets[0],
            "node": np.array([kick[1] for kick in plan]),
            "charge": np.array([peak * kick[2] * KICK_WIDTH_S / 2 for kick in plan]),
            "scale": np.array([kick[2] for kick in plan]),
            "period": period, "amplitude": float(np.ptp(difference[span])) / 2,
            "wave": wave, "rising": rising_ref}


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


def stack_spectra(spectra, points):
    """One array a noise output, rows the bias points, on the runs' common grid."""
    f = spectra[(0, "p")][0]
    for key, (grid, _) in spectra.items():
        if grid.shape != f.shape or np.any(np.abs(grid / f - 1) > 1e-6):
            raise OscillatorNoiseError(f"noise run {key} has its own frequency grid")
    return f, {key: np.array([spectra[(point, key)][1] for point in range(points)])
               for key in OUTPUTS}


def modes(density):
    """Cross density and the common and differential densities of the tank currents.

    The common current is (i_p + i_n) / 2 and the differential one
    (i_p - i_n) / 2, so that Gamma_p i_p + Gamma_n i_n equals
    Gamma_cm i_cm + Gamma_diff i_diff.
    """
    cross = (density["p"] + density["n"] - density["d"]) / 2
    return {"pp": density["p"], "nn": density["n"], "pn": cross,
            "common": np.maximum((density["p"] + density["n"] + 2 * cross) / 4, 0),
            "differential": density["d"] / 4}


# =============================================================================
# Oscillator source
# =============================================================================

def _cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def oscillator_source(header, netlist, folder, vdd, temp, band, vctrl, f):
    """Free-running phase noise of the oscillator, an estimate from its ISF and .noise.

    Returns white, flicker and total S_phi (rad^2/Hz, one-sided, at the
    oscillator) on the offset grid f, and a dict of figures. The white part
    is device and coil noise near the carrier; the flicker part is the noise
    near DC, flicker and white, upconverted by the ISF's mean.
    """
    folder = Path(folder)
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or f.size < 2 or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise OscillatorNoiseError("offset grid must be positive and increasing")
    cpu_start = _cpu()
    inductance = coil_inductance()

    # Settled frequency and common-mode sensitivity
    injection = injection_run(header, netlist, folder / "injection", vdd, temp, band, vctrl,
                              INJECTION_A)

    # Kicks
    # Trapezoidal steps of length h run an oscillator slow by (omega h)^2 / 12,
    # so the period at the kick run's step is scaled from the coarse one.
    omega = 2 * np.pi / injection["period"]
    fine_step = injection["period"] / STEPS_PER_CYCLE
    period = injection["period"] / (1 + omega ** 2 * (vcolib.MAXSTEP_S ** 2 - fine_step ** 2) / 12)
    peak = 2 * KICK_SHARE * _amplitude_guess(vdd) / (omega ** 2 * inductance * KICK_WIDTH_S)
    kicks = kick_run(header, netlist, folder / "kicks", vdd, temp, band, vctrl, period, peak)
    f0 = 1 / kicks["period"]
    q_max = kicks["amplitude"] / ((2 * np.pi * f0) ** 2 * inductance)

    # ISF of each node from the single kicks
    single = {node: (kicks["node"] == node) & (kicks["scale"] == 1.0) for node in ("tp", "tn")}
    try:
        gamma = isf.isf_samples(kicks["step"], kicks["charge"], q_max)
        fits = {node: isf.fourier_fit(kicks["phase"][mask], gamma[mask], HARMONICS)
                for node, mask in single.items()}
        checks = _isf_checks(kicks, gamma, single, fits)
    except isf.IsfError as error:
        raise OscillatorNoiseError(f"{folder / 'kicks'}: {error}") from None
    differential = fits["tp"] - fits["tn"]
    common = fits["tp"] + fits["tn"]
    settled_dc = injection["sensitivity"] * q_max

    # Noise sources at the bias points
    phase, tank_p, tank_n = bias_points(kicks["wave"], kicks["rising"])
    noise_folder = folder / "noise"
    deck = _noise_deck(header, netlist, vdd, temp, band, vctrl, tank_p, tank_n)
    outputs = [_noise_file(point, key) for point in range(BIAS_POINTS) for key in OUTPUTS]
    log = vcolib._run_deck(noise_folder, deck, temp, outputs)
    solvers = set(SOLVER.findall(log))
    if solvers != {"SPARSE"}:
        raise OscillatorNoiseError(f"{noise_folder}: .noise ran on {sorted(solvers) or 'no'} "
                                   "solver, needs SPARSE")
    try:
        grid, density = stack_spectra(read_noise(noise_folder, BIAS_POINTS), BIAS_POINTS)
        carrier = modes({key: isf.density_at(grid, value, f0)[:, 0]
                         for key, value in density.items()})
        baseband = modes({key: isf.density_at(grid, value, f) for key, value in density.items()})
        offsets = grid[(grid >= NOISE_START_HZ) & (grid <= f0 / 10)]
        on_grid = modes({key: isf.density_at(grid, value, offsets)
                         for key, value in density.items()})
    except (measure.MeasureError, isf.IsfError) as error:
        raise OscillatorNoiseError(f"{noise_folder}: {error}") from None

    try:
        spectra = _phase_noise(f, fits, common, settled_dc, phase, carrier, baseband, offsets,
                               on_grid, q_max)
    except (isf.IsfError, noise.NoiseError) as error:
        raise OscillatorNoiseError(f"{noise_folder}: {error}") from None
    weighted, levels = spectra["weighted"], spectra["levels"]
    differential_peak = float(np.max(carrier["differential"]))

    figures = {
        "frequency_ghz":          f0 / 1e9,
        "tank_amplitude_v":       kicks["amplitude"],
        "q_max_fc":               q_max * 1e15,
        "gamma_rms":              isf.isf_rms(differential),
        "gamma_dc":               isf.isf_dc(differential),
        "gamma_cm_dc":            isf.isf_dc(common),
        "gamma_cm_dc_settled":    settled_dc,
        "gamma_eff_rms":          math.sqrt(float(np.mean(weighted)) / differential_peak),
        "noise_current_pa2_hz":   differential_peak * 1e24,
        "flicker_corner_khz":     spectra["corner_hz"] / 1e3,
        "flicker_corner_beyond_grid": spectra["corner_beyond_grid"],
        "l_1mhz_dbc_hz":          levels[1e6],
        "l_10mhz_dbc_hz":         levels[10e6],
        "injection_settling_pct": 100 * injection["settling"],
        "cpu_s":                  _cpu() - cpu_start,
    }
    figures.update(checks)
    _write_isf(folder, kicks, gamma, fits)
    return {"white": spectra["white"], "flicker": spectra["flicker"],
            "total": spectra["white"] + spectra["flicker"], "figures": figures}


def _phase_noise(f, fits, common, settled_dc, phase, carrier, baseband, offsets, on_grid,
                 q_max):
    """White and flicker S_phi on f, and the figures' levels on the noise grid."""
    # ISF at the bias points; the settled mean replaces the kicks' own for noise near DC
    gamma_p, gamma_n = isf.isf_value(fits["tp"], phase), isf.isf_value(fits["tn"], phase)
    gamma_d = gamma_p - gamma_n
    gamma_c = gamma_p + gamma_n
    gamma_c_settled = gamma_c + settled_dc - isf.isf_dc(common)

    # Near the carrier: the whole weighted density less its part near DC
    weighted = (gamma_p ** 2 * carrier["pp"] + gamma_n ** 2 * carrier["nn"]
                + 2 * gamma_p * gamma_n * carrier["pn"])
    near_dc = _upconverted(gamma_c, gamma_d, carrier["common"][:, None],
                           carrier["differential"][:, None])[0]
    white_weight = float(np.mean(weighted)) - near_dc
    if white_weight <= 0:
        raise isf.IsfError("the ISF-weighted noise near the carrier is not positive")
    s_white = isf.white_phase_noise(f, 1.0, white_weight, q_max)

    # Near DC, at each offset
    s_flicker = isf.baseband_phase_noise(
        f, 1.0, _upconverted(gamma_c_settled, gamma_d, baseband["common"],
                             baseband["differential"]), q_max)

    # Figures on the noise runs' own grid
    grid_white = isf.white_phase_noise(offsets, 1.0, white_weight, q_max)
    grid_flicker = isf.baseband_phase_noise(
        offsets, 1.0, _upconverted(gamma_c_settled, gamma_d, on_grid["common"],
                                   on_grid["differential"]), q_max)
    total = np.log(grid_white + grid_flicker)
    levels = {offset: float(noise.ssb_from_phase_psd(np.exp(np.interp(np.log(offset),
                                                                     np.log(offsets), total))))
              for offset in (1e6, 10e6)}

    # Flicker above the white part over the whole grid puts the corner past
    # the grid's top, which is then printed with corner_beyond_grid set.
    beyond = bool(np.all(grid_flicker > grid_white))
    corner_hz = float(offsets[-1]) if beyond else isf.corner(offsets, grid_flicker, grid_white)
    return {"white": s_white, "flicker": s_flicker, "weighted": weighted, "levels": levels,
            "corner_hz": corner_hz, "corner_beyond_grid": int(beyond)}


def _upconverted(gamma_c, gamma_d, common, differential):
    """Weight of noise near DC, Gamma_eff_dc^2 i^2 of both modes, one value a column.

    The modes' terms are added with the sign that makes them larger.
    """
    total = 0.0
    for gamma, levels in ((gamma_c, common), (gamma_d, differential)):
        effective, peak = isf.effective_isf(gamma, np.maximum(levels, 1e-60))
        total = total + np.abs(np.mean(effective, axis=0)) * np.sqrt(peak)
    return total ** 2


def _isf_checks(kicks, gamma, single, fits):
    scale = max(np.max(np.abs(gamma[mask])) for mask in single.values())
    residual = max(np.max(np.abs(isf.isf_value(fits[node], kicks["phase"][mask]) - gamma[mask]))
                   for node, mask in single.items())
    double = kicks["scale"] == 2.0
    linearity = np.max(np.abs(isf.isf_value(fits["tp"], kicks["phase"][double])
                              - gamma[double]))
    grid = np.linspace(0, 2 * np.pi, 360, endpoint=False)
    symmetry = np.max(np.abs(isf.isf_value(fits["tn"], grid + np.pi)
                             - isf.isf_value(fits["tp"], grid)))
    return {"isf_fit_residual_pct": 100 * residual / scale,
            "isf_linearity_pct":    100 * linearity / scale,
            "isf_symmetry_pct":     100 * symmetry / scale,
            "isf_start_offset_fs":  abs(kicks["start_offset_s"]) * 1e15}


def _amplitude_guess(vdd):
    # Differential peak of about two thirds of the supply, as the vco bench finds
    return 2 * vdd / 3


def _write_isf(folder, kicks, gamma, fits):
    lines = ["# osc_noise.py: ISF samples of the kick run",
             "phase_rad node charge_scale phase_step_rad gamma fit"]
    for phase, node, scale, step, value in zip(kicks["phase"], kicks["node"], kicks["scale"],
                                               kicks["step"], gamma):
        fit = float(isf.isf_value(fits[node], phase)[0])
        lines.append(f"{phase:.6f} {node} {scale:g} {step:.6e} {value:.6e} {fit:.6e}")
    (folder / "isf.txt").write_text("\n".join(lines) + "\n")


# =============================================================================
# One-off run
# =============================================================================

def main():
    parser = argparse.ArgumentParser(
        description="oscillator phase noise at one lock point",
        epilog="Run with SPICE_USERINIT_DIR set to the spice folder of a signoff run.")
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
