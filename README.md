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

## Sequences

A cold start (RST_N released, EN high) holds the pass gate off, settles A1 as a comparator and
runs the trim search at two CLK cycles a bit. The analog blocks are then parked for two cycles (A1
off, so its clamps recharge the Miller capacitor and the ramp's capacitors are emptied), and the
soft enable follows: a bias-good signal from A1's bias line releases the gate and A1's reference
ramps from 0 to VREF through two RC sections, with A2 on and VFILT preset from VOUT through
10 kOhm. The clock then ends PRESET and raises READY. Power-down (EN low) keeps the trim code. A
warm wake runs the same analog sequence from EN through bias good, with no clock edge needed, and
READY follows 5.25 us after EN. EN low clears the sequencer and READY at once, so a stopped clock
cannot leave READY high.

## Results

Every figure below comes from one whole `signoff run signoff/birate-ldo.toml` of `.ci/run` in a
fresh clone (2026-12-24). ldo_a1, ldo_a2, ldo_filter and ldo_trimdac are drawn, so every bench
simulates their extracted netlists; the pass device, the output capacitor and the other blocks are
simulated from their schematics (signoff labels such a mixed run "schematic" in its values). The
model's load-step part is not written yet. Limits are those of the birate-ldo specification, and
`signoff/pending` gives the reason for every row not met.

| Row (limit) | Figure at tt_27C_1v80 | Worst over the three corners | Bench | Status |
|---|---|---|---|---|
| Output error after calibration, typical (0.5 %) | 0.483 % | | function | met |
| Output error after calibration, every corner (0.5 %) | 0.483 % | 0.555 % at ff_105C_1v98, 10 mA | function | pending |
| Output error, every corner and 8 mismatch samples (0.5 %) | 0.42 to 4.85 % | 14.9 % at ss_n40C_1v62 | function | pending |
| Undershoot, 0.5 to 10 mA in 1 us (80 mV) | 46.1 mV | 56.7 mV at ss_n40C_1v62 | loadstep | met |
| Overshoot, 10 to 0.5 mA in 1 us (80 mV) | 57.4 mV | 63.5 mV at ss_n40C_1v62 | loadstep | met |
| Phase margin at 0.1, 1, 10 mA (45 deg) | 57.8, 65.0, 96.2 deg | 49.3 deg at ff_105C_1v98, 1 mA | loop | met |
| Cold start to 1 % at 0.1 and 10 mA (20 us) | 12.9, 10.7 us | 13.7 us at ss_n40C_1v62, 0.1 mA | start | met |
| Warm wake to 1 % at 0.1 and 10 mA (2 us) | 8.67, 1.90 us | 9.35 us at ff_105C_1v98, 0.1 mA | start | pending |
| Warm wake with VFILT leaked to 0.25 V (2 us) | 8.67, 1.90 us | 9.35 us at ff_105C_1v98, 0.1 mA | start, leak=1 | pending |
| Step straight after a wake's READY, clock stopped (80 mV) | 48.7 mV | 55.9 mV at ss_n40C_1v62 | wake_step | met |
| Quiescent current, no load (80 uA) | 74.1 uA | | iq | met |
| A1 tail margin at 0.6 V common mode (0 mV) | 596 mV | 222 mV at ss_n40C_1v62 | a1_headroom | met |
| Bias start, EN to 90 % (1 us) | 0.040 us | 0.113 us at ss_n40C_1v62 | bias | met |
| Outputs unknown after reset (0) | 0 | | logic_reset | met |
| Phase margin with no external load (own row, 30 deg) | 33.3 deg | 32.4 deg at ss_n40C_1v62 | loop | met |
| Gain margin, no load to 10 mA (own row, 10 dB) | 12.6 dB | 10.7 dB at ff_105C_1v98, 6 mA | loop | met |
| Model undershoot against transistors (20 %) | | | model | pending, no load-step model |
| Logic bench against the model (0 failures, 32 cases) | | | logic | pending, no model |
| Routed logic: violations, slow and fast slack | | | flow | pending, no flow |
| Supply rejection at 100 kHz, 10 mA (stretch, 25 dB) | 26.0 dB | 16.9 dB at ss_n40C_1v62 | psrr | missed, stretch |
| Power-down current at 27 C (stretch, 1 uA) | 0.010 uA | | pd | met, stretch |
| A1 offset before trim, sigma of 30 samples (information) | 1.43 mV | | a1_offset | information |
| Trim half range at A1's input (information, goal 4 sigma) | 8.10 mV | 6.80 mV at ss_n40C_1v62 (4.77 sigma) | a1_trim | information |
| Output noise 10 Hz to 100 kHz at 10 mA, an estimate from .noise | 28.5 uV | 44.8 uV at ss_n40C_1v62 | noise | information |

Each drawn cell also has a configuration of kind analog of its own, which passes DRC, LVS and one
row: `signoff/ldo_a1.toml` (tail margin 222 mV at worst), `signoff/ldo_a2.toml` (gm at least
150 uS on a stand-in bias), `signoff/ldo_filter.toml` (tau at least 10 us) and
`signoff/ldo_trimdac.toml` (every code step 0.997 to 1.0004 LSB). The planted faults are caught:
A2's swapped inputs by the undershoot row, the trim code without its reset by the reset test, and
the DAC's bit-3 track drawn on bit 1's by the DAC's LVS. The drawn core is in
`doc/layout_core.png` (made by `make layout-png`).

![Drawn core](doc/layout_core.png)

## Running it

The project needs the `signoff` command (the project's sign-off tool, installed on the machine),
ngspice 45, Verilator, Icarus Verilog, Yosys and Python 3 with numpy, scipy, control and pytest.
Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every
failing item is on the list in `signoff/pending`.

On a fresh machine, from the project's root:

```
make sim     # the whole IP at typical: cold start with calibration, 0.1 mA, ramp to 10 mA
make test    # unit tests, logic testbenches and the whole signoff run
```

`make sim` builds the Verilated logic and runs the function bench at tt_27C_1v80. `make test` is
what CI runs (`.ci/run`, which also installs the Python packages). The whole of `.ci/run` took 666 s
on 8 cores in a fresh clone with an empty HOME (2026-12-24), against an aim of 30 minutes.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks, `ldo_core` (analog blocks wired), `ldo_logic` (the logic in d_cosim with its kit buffers) and `birate_ldo` (the IP) |
| `rtl/` | `ldo_ctrl.sv`, the sequencer and trim search, and its one-vector top for d_cosim |
| `benches/` | Plain ngspice decks, one for each bench of `signoff/birate-ldo.toml` |
| `scripts/` | Measurement code: the raw-file reader, settling and loop-gain measures |
| `tests/` | pytest tests of the measurement code, the logic testbenches, test decks in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits, the drawn cells' configurations and the pending list |
| `layout/` | `draw_core.py`, the klayout.db script that draws ldo_a1, ldo_a2, ldo_filter and ldo_trimdac into `build/gds`, and `plot_core.py`, which makes `doc/layout_core.png` |
| `model/` | `loop.py`, the two-path small-signal loop with its parameters read from the block benches |
| `crossings/` | A configuration at the crossings of the supply, temperature and passive ranges, kept out of the sign-off and run by `make -j3 crossings` |
| `doc/` | Design notes, the design-review table and the picture of the drawn core |
