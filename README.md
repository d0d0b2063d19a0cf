# Denim-Tank

Denim-Tank is a 4 GHz integer-N charge-pump PLL on SKY130 that clocks the
switching fabric of a network-switch chip. From a 125 MHz reference it locks
an LC oscillator at 3.875 or 4.000 GHz (N = 31 or 32) and drives the fabric
through a divide-by-4 at 968.75 MHz or 1.000 GHz. It runs from one 1.8 V ±5%
supply over −40 to 125 °C. Every analog block is a hand-written SPICE
subcircuit on the kit's devices, simulated in ngspice. Logic in SystemVerilog,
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

RESULTS

## Set-up

Two commands run the main job and the tests:

```
make lock     # the typical lock run: signoff sim of the loop bench at tt_025C_1v80
make test     # pytest, then signoff run on every configuration in signoff/
```

The project needs ngspice, Verilator, Icarus Verilog, the SKY130 kit under
`$PDK_ROOT`, Python 3 with the packages in `requirements.txt` (cocotb runs
the logic bench), and the sign-off command `signoff`, which judges every row
against the specification's limits. Its last line is the verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item
stands in the pending list. `.ci/run` installs the packages and runs
`make test`, and prints each bench's wall and CPU time and its own totals.

Longer runs outside CI are make targets: `make lock-whole` runs the whole
loop on transistors through its settling at typical, and `make divider-sweep`
sweeps the divider's input frequency at every corner.

## Documents

- [doc/datasheet.rst](doc/datasheet.rst): figures of the loop and of every block
- [doc/model.rst](doc/model.rst): the phase-domain model and its figures
- [doc/logic.rst](doc/logic.rst), [doc/registers.rst](doc/registers.rst): calibration logic and register map
- [doc/blocks.rst](doc/blocks.rst): block ports, levels and bias
- [doc/support.rst](doc/support.rst): bias, lock sampler and window monitor
- [doc/design_review.rst](doc/design_review.rst): failing cases found in the plan and their fixes
- [doc/failures.rst](doc/failures.rst): design failures met, with cause and fix
- [plots/](plots): tuning curves and the lock transient, with their generators in tools/
