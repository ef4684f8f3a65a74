# birate-ldo

birate-ldo is a capacitor-less 1.2 V, 10 mA low-dropout regulator IP for the SerDes clock and CDR
supply of a network-link chip, built on SKY130 with 1.8 V devices. Two error amplifiers drive one
pass gate in parallel. A1 has high gain and a narrow band and sets the DC accuracy. A2 is a
wideband class-AB amplifier whose inverting input sees VOUT through a slow RC low-pass, so it idles
in steady state and acts during load steps. A1's offset is trimmed by a 5-bit current DAC at every
cold start, under a successive-approximation search written in SystemVerilog and run inside
ngspice through d_cosim and Verilator.

```
 VIN ──┬───────────────────────────────────────────────────────────────┐
       │  ldo_bias ── 1 uA sinks ──> A1, A2, DAC                        │
       │                                                      ldo_pass  │
 VFB ──┴─[CAL: VREF]──> + ldo_a1 ──[iso]──┬── GATE ──> pfet 1000/0.15 ─┴── VOUT (236 pF MIM)
 VREF ─> ldo_softstart ─ VRS ──> -         │                │ R1 = R2 = 30 k ── VFB (20 uA)
        ldo_trimdac ═ ITP/ITN ═> A1        │                └ bleed 1 mA (search and park)
            ▲ T[4:0], HALF     A1 CMP ──> ldo_latch ── Q ──┐
            │                              │               │
   ldo_ctrl (d_cosim) <── CLK, EN, RST_N ──┼───────────────┘
   outputs through sky130_fd_sc_hd__buf_2  └── ldo_a2 (+ VOUT, - VFILT) <── ldo_filter <── VOUT
```

The datasheet, `doc/datasheet.rst`, gives the pins, the operating range, the sequences with their
timing and every figure with its least, typical and greatest value over the corners and its
source, with the main curves.

## Results

RESULTS_TABLE

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine),
ngspice 45, Verilator, Icarus Verilog, Yosys, the OpenROAD flow scripts (`$FLOW_HOME`, with
OpenROAD and KLayout), the sky130A PDK (`$PDK_ROOT`) and Python 3 with numpy, scipy, control,
pytest and matplotlib.
Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every
failing item is on the list in `signoff/pending`.

On a fresh machine, from the project's root:

```
make sim     # the whole IP at typical: cold start with calibration, 0.1 mA, ramp to 10 mA
make test    # unit tests, logic testbenches and the whole signoff run
make flow    # ldo_ctrl through the stock OpenROAD flow, routed and timed
make plots   # the datasheet's figures from the benches at typical
```

The figures table of the datasheet is written from a whole run by
`python3 scripts/datasheet_table.py build/signoff/birate-ldo/spec/values.csv doc/datasheet.rst`.

`make sim` builds the Verilated logic and runs the function bench at tt_27C_1v80. `make test` is
what CI runs (`.ci/run`, which also installs the Python packages). The whole of `.ci/run` took 666 s
on 8 cores in a fresh clone with an empty HOME (2026-12-24), against an aim of 30 minutes.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks, `ldo_core` (analog blocks wired), `ldo_logic` (the logic in d_cosim with its kit buffers) and `birate_ldo` (the IP) |
| `rtl/` | `ldo_ctrl.sv`, the sequencer and trim search, and its one-vector top for d_cosim |
| `benches/` | Plain ngspice decks, one for each bench of `signoff/birate-ldo.toml` |
| `scripts/` | Measurement code (the raw-file reader, settling, loop-gain and flow-report measures) and the generators of the datasheet's figures and table |
| `tests/` | pytest tests of the measurement code, the logic testbenches, test decks in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits, the drawn cells' configurations and the pending list |
| `layout/` | `draw_core.py`, the klayout.db script that draws ldo_a1, ldo_a2, ldo_filter and ldo_trimdac into `build/gds`, and `plot_core.py`, which makes `doc/layout_core.png` |
| `model/` | The Python model: the two-path loop (`loop.py`), the large-signal load step (`step.py`), the trim DAC and search with its sequence timing (`trim.py`), noise and post-trim accuracy, and `bench.py`, the `model` command bench that runs the block benches at a corner |
| `flow/` | The stock OpenROAD flow's configuration for ldo_ctrl on sky130hd, its SDC, and `run.sh`, which routes it and times the slow and fast corners with a 5 % derate |
| `crossings/` | A configuration at the crossings of the supply, temperature and passive ranges, kept out of the sign-off and run by `make -j3 crossings` |
| `doc/` | The datasheet with its PNG figures, the design notes and the design-review table |
