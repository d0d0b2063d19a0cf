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
layout is drawn yet), at the corner given, by the bench named. Rows not met,
and parts not built, are listed in [signoff/pending](signoff/pending).

| Row | Limit | Figure | Corner | Run | Status |
|---|---|---|---|---|---|
| lock_typical (peak phase error, last 20 cycles) | ≤ 50 ps | 14.2 ps | tt_025C_1v80 | loop bench, split settling run, schematic | met |
| power | ≤ 36 mW | 21.5 mW | tt_025C_1v80 | loop bench, in-lock transistor run, schematic | met |
| bank_low | ≤ 3.85 GHz | 3.513 / 3.339 / 3.682 GHz | tt / ss / ff | vco bench, schematic | met |
| bank_high | ≥ 4.03 GHz | 4.379 / 4.185 / 4.566 GHz | tt / ss / ff | vco bench, schematic | met |
| band_overlap | ≥ 1 MHz | 103 / 85 / 129 MHz | tt / ss / ff | vco bench, schematic | met |
| ref_spur | ≤ −42 dBc | −71.1 / −66.7 / −72.9 dBc | tt / ss / ff | pump bench, schematic | met |
| static_phase_error | ≤ 50 ps | 12.4 / 20.4 / 15.7 ps | tt / ss / ff | pump bench, schematic | met |
| static_phase_error_mismatch | ≤ 50 ps, 20 samples | 32.0 ps worst | tt | pump bench, mismatch samples, schematic | met |
| lock_corners | ≤ 50 ps | not locked yet | ss, ff | loop bench | pending |
| bandwidth, phase_margin, lock_time, jitter | see specification | model not built | | | pending |
| divider_fmax | ≥ 4.84 GHz | 4.4 / fails at 4.0 / 5.4 GHz | tt / ss / ff | divider bench, schematic | pending |
| div4_min_pulse | ≥ 450 ps | 403 ps | tt | div4 bench, schematic | pending |
| drift_reserve | ≥ 0 mV | −378 mV (a bound) | tt | drift bench, schematic | pending |

The loop bench takes the split form, because the whole loop on transistors
costs about 3.5 CPU seconds per simulated nanosecond, near an hour for the
settling run. The settling run uses the transistor PFD, pump, filter, preset,
window monitor, lock sampler and bias with behavioural oscillator and dividers
fitted at the corner. Ten reference cycles on the whole transistor loop,
started in lock, show the right count and a correction of the right sign. The
typical loop run took 1101 CPU seconds.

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

- [doc/blocks.rst](doc/blocks.rst): block ports, levels and bias
- [doc/support.rst](doc/support.rst): bias, lock sampler and window monitor
- [doc/design_review.rst](doc/design_review.rst): failing cases found in the plan and their fixes
- [doc/failures.rst](doc/failures.rst): design failures met, with cause and fix
- [plots/](plots): tuning curves and the lock transient, with their generators in tools/
