# Denim-Tank

Denim-Tank is a 4 GHz integer-N charge-pump PLL on SKY130 that clocks the
switching fabric of a network-switch chip. From a 125 MHz reference it locks
an LC oscillator at 3.875 or 4.000 GHz (N = 31 or 32) and drives the fabric
through a divide-by-4 at 968.75 MHz or 1.000 GHz. It runs from one 1.8 V ±5%
supply over −40 to 125 °C. Every analog block is a hand-written SPICE
subcircuit on the kit's devices, simulated in ngspice, and the oscillator
core is drawn in Magic and simulated from its extracted netlist. Logic in SystemVerilog,
clocked by the reference, picks the oscillator band and the lock voltage,
trims the pump current so that the bandwidth holds at every corner, and
reports lock. A phase-domain model in Python computes the loop's bandwidth,
margin, step response and lock time from parameters that the benches measure
at each corner.

## Block diagram

```
 ref_clk ─►┌─────┐ up,dn ┌──────────┐ vctrl ┌───────────────┐   ┌─────────┐   ┌───────────┐  fb
           │ pfd ├──────►│ cp       ├───┬──►│ vco_core      ├─┬►│ vco_buf ├──►│ prescaler ├─► counters ─┐
      ┌───►└──┬──┘       └────▲─────┘   │   │ bank, varactor│ │ └─────────┘   └─────▲─────┘  P and S     │
      │       │ up,dn         │ icp[5:0]│   └──────▲────────┘ │ ┌─────────┐ ┌────────┐  │ mc           │
      │  ┌────▼───────┐  ┌────┴───┐ ┌───┴──┐       │ coil     └►│ vco_buf ├►│cml2cmos├► div4 ─► clk_out │
      │  │lock_sampler│  │ preset │ │ lpf  │   vctrl_mon         └─────────┘ └────────┘                 │
      │  └─────┬──────┘  └────▲───┘ └──────┘       │ in_window  bias feeds every analog block         │
      │        │ hit_up,dn    │ preset[3:0]        │                                                  │
      │  ┌─────▼──────────────┴────────────────────▼──────────────────┐                                │
      └──┤ logic (ref_clk): sequencer, band and lock-voltage search,  │◄── fb, residue ────────────────┘
         │ gain trim, lock detector, registers                        │── band, icp, preset, P, S ──►
         └────────────────────────────────────────────────────────────┘
```

The blocks, their ports and the bench drive are listed in
[doc/blocks.rst](doc/blocks.rst), the logic in [doc/logic.rst](doc/logic.rst)
and its registers in [doc/registers.rst](doc/registers.rst).

## Results

The table below gives the specification's rows, and the project's own rows
that stood open before, at the five corners of the specification's ranges:
the sign-off corners tt_025C_1v80, ss_125C_1v71 and ff_n40C_1v89
(configuration denim_tank) and the range corners ss_n40C_1v71 and
ff_125C_1v71 (configuration denim_range), written tt / ss / ff / ss cold /
ff hot. Every figure is from the CI run of commit 781636b on a clean clone,
by the bench named. The oscillator core in every bench that holds it is the
extracted netlist of the drawn core with its lvt and native tracking pairs,
and the other blocks are schematics. Model figures come from the
phase-domain model fed the parameters that its bench measured at that
corner. vco_core (the drawn core) ends SIGNOFF PASS, and denim_tank and
denim_range end SIGNOFF OPEN, so the design as a whole is not signed off:
the rows not met, and the parts not built, are listed in
[signoff/pending](signoff/pending), which CI prints. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), gives the figures of every block.

| Row | Limit | Figure (tt / ss / ff / ss cold / ff hot) | Bench, kind | Status |
|---|---|---|---|---|
| bank_low | ≤ 3.85 GHz | 3.615 / 3.490 / 3.691 / 3.788 / 3.556 GHz | vco, extracted core | met |
| bank_high | ≥ 4.03 GHz | 4.234 / 4.147 / 4.259 / 4.431 / 4.090 GHz | vco, extracted core | met |
| band_overlap | ≥ 1 MHz | 81.8 / 75.2 / 90.5 / 26.3 / 85.4 MHz | vco, extracted core | met |
| core_band_overlap | ≥ 1 MHz | 81.7 / 75.2 / 90.4 MHz (tt / ss / ff) | core, extracted (DRC and LVS clean) | met, SIGNOFF PASS |
| bandwidth | 2.4 to 3.6 MHz | 2.81 to 2.95 / 2.86 to 2.91 / 2.76 to 2.87 / 2.23 to 2.73 / 2.71 to 2.79 MHz over four targets, tracker on | model, measured parameters, extracted core | met at four corners, pending at ss cold |
| phase_margin | ≥ 55° | 60.2 / 59.6 / 59.3 / 62.6 / 58.7° | model, measured parameters, extracted core | met |
| lock_time | ≤ 30 µs | 21.9 / 21.9 / 21.9 / 25.3 / 22.8 µs | model, the logic's cycle counts | met |
| jitter | ≤ 1.5 ps (stretch 1.1 ps) | 0.632 ps at ss, 0.530 ps at ss cold, an estimate from .noise and the impulse sensitivity function | model, block noise and extracted core | met, stretch met |
| ref_spur | ≤ −42 dBc (stretch −45 dBc) | −64.5 / −63.7 / −65.7 / −62.6 / −62.9 dBc | pump, schematic pump | met, stretch met |
| static_phase_error | ≤ 50 ps | 27.8 / 26.5 / 28.5 / 31.3 / 40.4 ps (code 32 and lowest trim code) | pump, schematic pump | met |
| static_phase_error_mismatch | ≤ 50 ps | 41.9 ps worst of 20 samples at tt, both codes | pump, schematic pump | met |
| lock_typical | ≤ 50 ps | 2.72 ps (tt) | loop, split settling run, extracted core | met |
| lock_corners | ≤ 50 ps | 2.72 / 16.3 / 11.2 / 8.69 / 14.5 ps | loop, split settling run, extracted core | met |
| model_agreement | ≤ 20% | 10.2 / 8.6 / 5.0 / 6.2 / 5.5% | loop, model against the settling run | met |
| power | ≤ 36 mW | 28.1 mW (tt) | loop, in-lock transistor run, extracted core | met |
| logic_bench, logic_reset | 0 | 0 failures in 49 cases, 0 unknowns | logic, RTL around the model | met |
| flow_setup_slack | ≥ 0 ns | 0.275 ns, worst of slow and fast | flow, routed on sky130hd | met |
| flow_hold_slack | ≥ 0 ns | 0.136 ns, worst of slow and fast | flow, routed on sky130hd | met |
| flow_violations | 0 | 0 | flow, routed on sky130hd | met |
| drift_reserve | ≥ 0 mV | 285 / 228 / 228 mV, vctrl held at its tap by the tracker | drift, extracted core | met |
| track_margin | ≥ 30% | 43.6 / 27.8 / 52.1% | drift, extracted core | pending at ss |
| tracking_crossover | ≤ 2% | 0.91 / 0.65 / 1.23 / 1.67 / 1.28% | model, extracted core | met |
| tracking_disturbance | ≤ 10 ps | 5.37 / 7.14 / 9.15 ps (sign-off corners) | tracking, split form with the tracker cell | met |
| bandwidth_after_swing, phase_margin_after_swing | 2.4 to 3.6 MHz, ≥ 55° | 0.60 / 0 / 1.49 / 0 / 0.79 MHz, −20.1 / −180 / 49.8 / −180 / −2.6° (0 MHz and −180° where the curve is flat at the held tap) | model, extracted core | pending |
| ramp_losses, ramp_gated_cycles, ramp_margin | 0, 0, ≥ 30% | 0, 0, 51.1% (tt) | model ramp on the tuning tables | met |
| pump_slope | ≤ 10% | 10.02 / 6.58 / 14.37 / 7.99 / 6.56% | pump, schematic pump | pending at tt and ff |
| unit_ratio | ≤ 20% | 5.0 / 4.8 / 4.8 / 15.1 / 6.7% from the trim constant's ratio | filter, schematic | met |
| divider_fmax | ≥ 4.84 GHz | 5.3 / 4.84 / 5.3 / 4.84 / 5.3 GHz (highest listed) | divider on the core, coil and buffer, extracted core | met |
| divider_mc_margin | ≥ 50 ps | 151 / 73 / 209 / 127 / 151 ps | divider, extracted core | met |
| counters_residue, counters_ratio | 0 | 0 at every corner | counters, schematic | met |
| div4_fmax | ≥ 4.84 GHz | 6.0 / 4.84 / 6.0 / 4.84 / 6.0 GHz | div4, schematic | met |
| div4_min_pulse | ≥ 450 ps | 490 / 494 / 478 / 491 / 487 ps | div4, schematic | met |
| div4_power_on_pulse | 0 | 0 at every corner | div4, schematic | met |
| split_count, split_sign, clk_out | 0 | 0 at every corner | loop, in-lock transistor run, extracted core | met |

Rows still open are listed in [signoff/pending](signoff/pending): the
tracker's range margin at ss (27.8% against 30%), the bandwidth at the cold
slow range corner, where the gain trim's chord overstates the gain on that
corner's curve, the bandwidth and margin after a temperature swing (the
main varactor is flat cold at 3VDD/4), the pump's charge slope at tt and ff,
the tuning table at ss, 1.71 V and −40 °C, the logic in the loop bench
through d_cosim, the tracking run at the range corners, the CI budget
(203.7 CPU minutes and 35.7 minutes of wall time against 200 and 30), and the pump's on-time and charge slope at one crossing. `make
crossings` ran the block and loop benches at the two crossings of the
specification's ranges that no corner holds (cells and benches of commit
5a5af4b, before the tracking pairs): the loop locks at both, and only the
pump misses pump_on_time (257.2 ps) and pump_slope (36.5%) at ss, 125 °C
with R and C low ([doc/crossings.rst](doc/crossings.rst)).

The register map is also a C header, `sw/denim_tank.h`, and `sw/bringup.c`
powers the IP up, programs N, calibrates, polls lock with a bounded count and
reports failures. `make bringup` builds it with g++, and its ctypes cases
against the model's registers run in `make test` (all passed in the CI run
of commit 781636b, model).

The loop bench takes the split form, because the whole loop on transistors
took 4639 CPU seconds for its 1 us settling run at typical (`make
lock-whole`, commit 5564fb6, schematic). That run locked with 10.5 ps of
error over its last 20 cycles, but pulled in faster than the split form, by
up to 27% of the step, for a cause not traced yet (datasheet, section 7.4).
The settling run uses the transistor PFD, pump, filter, preset, window
monitor, lock sampler and bias with a behavioural oscillator and divider
fitted at the corner, from the preset codes with 500 ps of phase error. One
run of ten reference cycles on the whole transistor loop, started in lock,
shows the count, the sign of each correction and the output clock.
The CI run of commit 781636b took 35.7 minutes of wall time on 8 cores and
203.7 CPU minutes with the three configurations side by side, over the
budget of 30 minutes and 200 CPU minutes (datasheet, section 14).


## Set-up

Two commands run the main job and the tests:

```
make lock     # the typical lock run: signoff sim of the loop bench at tt_025C_1v80
make test     # pytest, then signoff run on every configuration in signoff/
```

Each of them first makes the Python environment in `build/venv` from
`requirements.txt` when it is missing (`make venv`), so no other set-up step
comes before them. The project needs ngspice, Magic (`make layout` draws the
oscillator core and extracts it), Verilator, Icarus Verilog, g++, the SKY130
kit under `$PDK_ROOT`, Python 3 (cocotb from `requirements.txt` runs the
logic bench), and the sign-off command `signoff`, which judges every row
against the specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in the pending list. `make test` runs the configurations denim_tank
(sign-off corners), denim_range (range corners) and vco_core (the drawn
core) side by side. `.ci/run` installs the system packages it needs,
runs `make test`, and prints each bench's wall and CPU time and its own
totals.

Longer runs outside CI are make targets: `make lock-whole` runs the whole
loop on transistors through its settling at typical, `make divider-sweep`
sweeps the divider's input frequency at every corner, `make model-targets`
runs the model bench at the sign-off corners with all eight targets, where
CI runs four, and `make crossings`
runs the block and loop benches at the two crossings of the specification's
ranges that no corner holds and prints their figures and misses. `make flow` runs the logic
through the stock OpenROAD flow on its own, as the flow bench does in CI,
and `make bringup` builds the bring-up library that the tests load.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): figures of the loop and of every block
- [doc/model.rst](doc/model.rst): the phase-domain model and its figures
- [doc/crossings.rst](doc/crossings.rst): block and loop benches at the range crossings
- [doc/logic.rst](doc/logic.rst), [doc/registers.rst](doc/registers.rst): calibration logic and register map
- [doc/blocks.rst](doc/blocks.rst): block ports, levels and bias
- [doc/support.rst](doc/support.rst): bias, lock sampler and window monitor
- [doc/layout.rst](doc/layout.rst): the drawn oscillator core, its checks and its extraction
- [doc/design_review.rst](doc/design_review.rst): failing cases found in the plan and their fixes
- [doc/failures.rst](doc/failures.rst): design failures met, with cause and fix
- [plots/](plots): tuning curves, the lock transient, phase noise by source and the core's layout, with their generators in tools/
