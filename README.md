# Denim-Tank

Denim-Tank is a 4 GHz integer-N charge-pump PLL on SKY130 that clocks the
switching fabric of a network-switch chip. From a 125 MHz reference it locks
an LC oscillator at 3.875 or 4.000 GHz (N = 31 or 32) and drives the fabric
through a divide-by-4 at 968.75 MHz or 1.000 GHz. It runs from one 1.8 V ±5%
supply over −40 to 125 °C. Every analog block is a hand-written SPICE
subcircuit on the kit's devices, simulated in ngspice. The logic that will
calibrate the loop is not built yet, so its codes are driven by the benches.

## Block diagram

```
 ref_clk ─►┌─────┐ up,dn ┌──────────┐ vctrl ┌───────────────┐   ┌─────────┐   ┌───────────┐  fb
           │ pfd ├──────►│ cp       ├───┬──►│ vco_core      ├─┬►│ vco_buf ├──►│ prescaler ├─► counters ─┐
      ┌───►└──┬──┘       └────▲─────┘   │   │ bank, varactor│ │ └─────────┘   └─────▲─────┘  P and S     │
      │       │ up,dn         │ icp[5:0]│   └──────▲────────┘ │ ┌─────────┐ ┌────────┐  │ mc           │
      │  ┌────▼───────┐  ┌────┴───┐ ┌───┴──┐       │ coil     └►│ vco_buf ├►│cml2cmos├► div4 ─► clk_out │
      │  │lock_sampler│  │ preset │ │ lpf  │   vctrl_mon         └─────────┘ └────────┘                 │
      │  └────────────┘  └────────┘ └──────┘   bias feeds every analog block                         │
      └──────────────────────────────────────────────────────────────────────────────────────────────┘
```

The blocks, their ports and the bench drive are listed in
[doc/blocks.rst](doc/blocks.rst).

## Results

The table below gives the specification's rows and the project's own block
rows as they stand. Every figure is from a simulation of the schematic (no
layout is drawn yet) in the CI sign-off run of commit 60f1244, at the corner
given, by the bench named. Rows not met, and parts not built, are listed in
[signoff/pending](signoff/pending). The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the block figures.

| Row | Limit | Figure (tt / ss / ff) | Bench and run | Status |
|---|---|---|---|---|
| lock_typical | ≤ 50 ps | 0.78 ps (tt) | loop, split settling run, schematic | met |
| lock_corners | ≤ 50 ps | 0.78 / withheld (settling run alone 4.0) / 6.3 ps | loop, split settling run, schematic | pending: wrong count on transistors at ss |
| power | ≤ 36 mW | 21.7 mW (tt) | loop, in-lock transistor run, schematic | met |
| bank_low | ≤ 3.85 GHz | 3.513 / 3.339 / 3.682 GHz | vco, schematic | met |
| bank_high | ≥ 4.03 GHz | 4.379 / 4.185 / 4.566 GHz | vco, schematic | met |
| band_overlap | ≥ 1 MHz | 103 / 85 / 129 MHz | vco, schematic | met |
| ref_spur | ≤ −42 dBc | −70.0 / −66.8 / −70.5 dBc | pump, schematic | met |
| static_phase_error | ≤ 50 ps | 16.9 / 13.0 / 11.6 ps | pump, schematic | met |
| static_phase_error_mismatch | ≤ 50 ps | 38.6 ps worst of 20 samples (tt) | pump, mismatch samples, schematic | met |
| bandwidth, phase_margin, lock_time, jitter, model_agreement | specification | not measured | model not built | pending |
| split_count | 0 | 0 / 24 / 0 | loop, in-lock transistor runs, schematic | pending at ss |
| divider_fmax | ≥ 4.84 GHz | 4.4 / fails at 4.0 / 5.4 GHz | divider, schematic | pending |
| div4_min_pulse | ≥ 450 ps | 403 / no figure / 417 ps | div4, schematic | pending |
| drift_reserve | ≥ 0 mV | −378 mV (a bound) at every corner | drift, schematic | pending |

The loop bench takes the split form, because the whole loop on transistors
costs about 3.5 CPU seconds per simulated nanosecond, near an hour for a 1 us
settling run. The settling run uses the transistor PFD, pump, filter, preset,
window monitor, lock sampler and bias with a behavioural oscillator and
divider fitted at the corner, from the preset codes with 500 ps of phase
error. Two runs of ten reference cycles on the whole transistor loop, started
in lock with 100 ps of phase error either way, show the count and the sign of
the correction. The loop bench took 1230 CPU seconds at typical in that run,
and the whole CI run 29 minutes on 8 cores.

## Set-up

Two commands run the main job and the tests:

```
make lock     # the typical lock run: signoff sim of the loop bench at tt_025C_1v80
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, Python 3 with
the packages in `requirements.txt`, and the sign-off command `signoff`, which
judges every row against the specification's limits. Its last line is the
verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item stands in the pending list. `.ci/run` installs the packages
and runs `make test`.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): figures of every block
- [doc/blocks.rst](doc/blocks.rst): block ports, levels and bias
- [doc/support.rst](doc/support.rst): bias, lock sampler and window monitor
- [doc/design_review.rst](doc/design_review.rst): failing cases found in the plan and their fixes
- [doc/failures.rst](doc/failures.rst): design failures met, with cause and fix
- [plots/](plots): tuning curves and the lock transient, with their generators in tools/
