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
        ldo_trimdac ═ ITP/ITN ═> A1        │                ├ bleed 1 mA (search and park)
                                           │                └ taps at ±1, ±2 % ──> ldo_watch ─> PRESET, A2 off
            ▲ T[4:0], HALF     A1 CMP ──> ldo_latch ── Q ──┐
            │                              │               │
   ldo_ctrl (d_cosim) <── CLK, EN, RST_N ──┼───────────────┘
   outputs through sky130_fd_sc_hd__buf_2  └── ldo_a2 (+ VOUT, - VFILT) <── ldo_filter <── VOUT
```

The datasheet, `doc/datasheet.rst`, gives the pins, the operating range, the sequences with their
timing and every figure with its least, typical and greatest value over the corners and its
source, with the main curves.

## Results

Every figure below comes from one whole `signoff run signoff/birate-ldo.toml` of `.ci/run` in a
fresh clone with an empty HOME (2026-12-25), which ended SIGNOFF OPEN. ldo_a1, ldo_a2, ldo_filter
and ldo_trimdac are drawn, so every bench simulates their extracted netlists; the pass device, the
output capacitor and the other blocks are simulated from their schematics (signoff labels such a
mixed run "schematic" in its values). Model figures come from the `model` command bench of the
same run. Limits are those of the birate-ldo specification, and `signoff/pending` gives the
reason for every row not met.

| Row (limit) | Figure at tt_27C_1v80 | Worst over the three corners | Bench | Status |
|---|---|---|---|---|
| Output error after calibration, typical (0.5 %) | 0.311 % | | function | met |
| Output error after calibration, every corner (0.5 %) | 0.311 % | 0.389 % at ss_n40C_1v62 | function | met |
| Output error, every corner and 8 mismatch samples (0.5 %) | 0.270 to 0.525 % | 0.594 % at ss_n40C_1v62; 4 of 24 samples over, and ss sample 3 gave no figure (its window moved 9.5 mV) | function | pending |
| Undershoot, 0.5 to 10 mA in 1 us (80 mV) | 46.4 mV | 57.3 mV at ss_n40C_1v62 | loadstep | met |
| Overshoot, 10 to 0.5 mA in 1 us (80 mV) | 57.6 mV | 63.7 mV at ss_n40C_1v62 | loadstep | met |
| Phase margin at 0.1, 1, 10 mA (45 deg) | 58.1, 65.5, 97.0 deg | 49.3 deg at ff_105C_1v98, 1 mA | loop | met |
| Cold start to 1 % at 0.1 and 10 mA (20 us) | 11.3, 10.4 us | 12.0 us at ss_n40C_1v62, 0.1 mA | start | met |
| Warm wake to 1 % at 0.1 and 10 mA (2 us) | 2.02, 1.64 us | 3.22 us at ss_n40C_1v62, 0.1 mA | start | pending |
| Warm wake with VFILT leaked to 0.25 V (2 us) | 2.03, 1.64 us | 3.22 us at ss_n40C_1v62, 0.1 mA | start, leak=1 | pending |
| Step straight after a wake's READY, clock stopped (80 mV) | 44.9 mV | 55.7 mV at ss_n40C_1v62 | wake_step | met |
| Quiescent current, no load (80 uA) | 75.7 uA | | iq | met |
| A1 tail margin at 0.6 V common mode (0 mV) | 596 mV | 222 mV at ss_n40C_1v62 | a1_headroom | met |
| Bias start, EN to 90 % (1 us) | 0.040 us | 0.113 us at ss_n40C_1v62 | bias | met |
| Model undershoot against the transistors (20 %) | 9.1 % | 23.9 % at ss_n40C_1v62 | model | pending |
| Logic against the model: failures (0), cases (32) | 0, 91 | | logic | met |
| Outputs unknown after reset (0) | 0 | | logic_reset | met |
| Routed logic: violations (0), slack at slow and fast corners, 5 % derate (0 ns) | 0, 0.603 ns, 0.118 ns | | flow | met |
| Phase margin with no external load (own row, 30 deg) | 32.8 deg | 32.5 deg at ss_n40C_1v62 | loop | met |
| Gain margin, no load to 10 mA (own row, 10 dB) | 12.6 dB | 10.7 dB at ff_105C_1v98, 6 mA | loop | met |
| VOUT while VIN ramps with EN tied to VIN, until the search ends (own row, 1.26 V) | 9.8 mV | 0.585 V at ff_105C_1v98, no load | powerup | met |
| VOUT up to READY after that power-up (own row, 1.26 V) | 1.251 V | 1.365 V at ss_n40C_1v62, 10 mA | powerup | pending |
| Search error against the regulated null (own row, 1 LSB) | -1.52 LSB | -3.73 LSB at ss_n40C_1v62 | trim_check | pending |
| Search error over 8 mismatch samples at ss_n40C_1v62 (own row, 1 LSB) | | -7.43 LSB | trim_check | pending |
| Back within 1 % after VOUT and VFILT start off target, 0.1 mA (own row, 5 us) | 3.02 to 7.70 us | 8.64 us at ss_n40C_1v62 from 0.6 V; every start from 1.4 V or above within 4.44 us | recover | pending |
| Back within 1 % after VOUT and VFILT start off target, no load (own row, 20 us) | 5.30 to 8.92 us | 10.1 us at ss_n40C_1v62 from 1.6 V | recover | met |
| Supply rejection at 100 kHz, 10 mA (stretch, 25 dB) | 26.0 dB | 16.9 dB at ss_n40C_1v62 | psrr | missed, stretch |
| Power-down current at 27 C (stretch, 1 uA) | 0.010 uA | | pd | met, stretch |
| Model: share of 1000 starts within 0.5 % after trim (information) | 100 % | 100 % | model | information |
| A1 offset before trim, sigma of 30 samples (information) | 1.56 mV | | a1_offset | information |
| Trim half range at A1's input (information, goal 4 sigma) | 8.12 mV | 6.80 mV at ss_n40C_1v62 (4.35 sigma) | a1_trim | information |
| Output noise 10 Hz to 100 kHz at 10 mA, an estimate from .noise | 28.5 uV | 44.8 uV at ss_n40C_1v62 | noise | information |

Each drawn cell also has a configuration of kind analog of its own, which passes DRC, LVS and one
row: `signoff/ldo_a1.toml` (tail margin 222 mV at worst), `signoff/ldo_a2.toml` (gm at least
150 uS on a stand-in bias), `signoff/ldo_filter.toml` (tau at least 10 us) and
`signoff/ldo_trimdac.toml` (every code step 0.997 to 1.0004 LSB). The planted faults are caught:
A2's swapped inputs by the undershoot row, A2's bias sink drawn as two units (which moves the
model's undershoot from 42.3 to 36.4 mV at tt_27C_1v80) by the quiescent row, the trim code
without its reset by the reset test, and the DAC's bit-3 track drawn on bit 1's by the DAC's LVS.

![Load step](doc/fig_loadstep.png)

![Drawn core](doc/layout_core.png)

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
what CI runs (`.ci/run`, which also installs the Python packages). The whole of `.ci/run` took 2170 s
on 8 cores in a fresh clone with an empty HOME (2026-12-25), over the aim of 30 minutes. The
recover, powerup and trim_check rows (44 runs, 11 of them whole cold starts) account for most of
the rise from 807 s.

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
