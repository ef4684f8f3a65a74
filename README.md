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
fresh clone with an empty HOME (2026-12-25), which ended SIGNOFF OPEN with exit 0. ldo_a1, ldo_a2,
ldo_filter and ldo_trimdac are drawn, so every bench simulates their extracted netlists; the pass
device, the output capacitor and the other blocks are simulated from their schematics (signoff
labels such a mixed run "schematic" in its values). Model figures come from the `model` command
bench of the same run. Limits are those of the birate-ldo specification, and `signoff/pending`
gives the reason for every row not met. This build has the calibration latch that reads CMP
against its own held level and A1's cascoded first stage.

| Row (limit) | Figure at tt_27C_1v80 | Worst over the three corners | Bench | Status |
|---|---|---|---|---|
| Output error after calibration, typical (0.5 %) | 0.067 % | | function | met |
| Output error after calibration, every corner (0.5 %) | 0.067 % | 0.082 % at ff_105C_1v98 | function | met |
| Output error, every corner and 8 mismatch samples (0.5 %) | 0.008 to 0.086 % | 0.086 % at tt sample 2; ss sample 3 gave no figure (its 0.1 mA window moved 7.4 mV) | function | pending |
| Undershoot, 0.5 to 10 mA in 1 us (80 mV) | 50.1 mV | 63.3 mV at ss_n40C_1v62 | loadstep | met |
| Overshoot, 10 to 0.5 mA in 1 us (80 mV) | 62.0 mV | 62.0 mV at tt_27C_1v80 | loadstep | met |
| Phase margin at 0.1, 1, 10 mA (45 deg) | 59.7, 69.3, 107 deg | 52.6 deg at ff_105C_1v98, 1 mA | loop | met |
| Cold start to 1 % at 0.1 and 10 mA (20 us) | 11.4, 11.2 us | 12.5 us at ss_n40C_1v62, 10 mA | start | met |
| Warm wake to 1 % at 0.1 and 10 mA (2 us) | 2.62, 2.43 us | 4.96 us at ss_n40C_1v62, 10 mA | start | pending |
| Warm wake with VFILT leaked to 0.25 V (2 us) | 2.63, 2.43 us | 4.96 us at ss_n40C_1v62, 10 mA | start (second wake) | pending |
| Step straight after a wake's READY, clock stopped (80 mV) | 47.9 mV | 60.6 mV at ss_n40C_1v62 | wake_step | met |
| Quiescent current, no load (80 uA) | 75.5 uA | | iq | met |
| A1 tail margin at 0.6 V common mode (0 mV) | 464 mV | 158 mV at ss_n40C_1v62 | a1_headroom | met |
| Bias start, EN to 90 % (1 us) | 0.040 us | 0.114 us at ss_n40C_1v62 | bias | met |
| Model undershoot against the transistors (20 %) | 11.2 % | 27.0 % at ss_n40C_1v62 | model | pending |
| Logic against the model: failures (0), cases (32) | 0, 91 | | logic | met |
| Outputs unknown after reset (0) | 0 | | logic_reset | met |
| Routed logic: violations (0), slack at slow and fast corners, 5 % derate (0 ns) | 0, 0.603 ns, 0.118 ns | | flow | met |
| Phase margin with no external load (own row, 30 deg) | 31.3 deg | 31.3 deg at tt_27C_1v80 | loop | met |
| Gain margin, no load to 10 mA (own row, 10 dB) | 13.0 dB | 11.1 dB at ff_105C_1v98, 6 mA | loop | met |
| VOUT while VIN ramps with EN tied to VIN, until the search ends (own row, 1.26 V) | 13.9 mV | 0.574 V at ff_105C_1v98, no load | powerup | met |
| VOUT up to READY after that power-up (own row, 1.26 V) | 1.231 V | 1.275 V at ff_105C_1v98, no load | powerup | pending |
| Search error against A1's own null, VFB = VRS (own row, 0.75 LSB) | -0.51 LSB | -0.52 LSB at ss_n40C_1v62 | function | met |
| Search error over 8 samples at every corner (own row, 0.75 LSB) | -0.82 to +0.03 LSB | -0.83 LSB at ss sample 3; 2 of 24 outside | function | pending |
| Load regulation 0.1 to 10 mA over 8 samples at every corner (own row, 0.10 %) | -0.008 to -0.004 % | -0.021 % at ss sample 6 | function | met |
| Comparator resolution at the two-cycle read (own row, 0.25 LSB) | 0.25 LSB | 0.25 LSB at every corner | a1_cmp | met |
| A1 first-stage gain at 0.1 and 10 mA (own row, 60 dB) | 70.8, 70.8 dB | 63.3 dB at ff_105C_1v98, 0.1 mA | a1_gain | met |
| A1 first-stage gain over 4 samples at ss_n40C_1v62 (own row, 60 dB) | | 50.1 dB at 10 mA, sample 3; 2 of 8 below | a1_gain | pending |
| Back within 1 % after VOUT and VFILT start off target, 0.1 mA (own row, 5 us) | 3.07 to 7.94 us | 8.86 us at ss_n40C_1v62 from 0.6 V; every start from 1.4 V or above within 4.55 us | recover | pending |
| Back within 1 % after VOUT and VFILT start off target, no load (own row, 20 us) | 6.02 to 9.63 us | 12.7 us at ss_n40C_1v62 from 1.6 V | recover | met |
| Supply rejection at 100 kHz, 10 mA (stretch, 25 dB) | 26.4 dB | 22.7 dB at ss_n40C_1v62 | psrr | missed, stretch |
| Power-down current at 27 C (stretch, 1 uA) | 0.011 uA | | pd | met, stretch |
| Model: share of 1000 starts within 0.5 % after trim (information) | 100 % | 100 % | model | information |
| A1 offset before trim, sigma of 30 samples (information) | 1.10 mV | | a1_offset | information |
| Trim half range at A1's input (information, goal 4 sigma) | 8.21 mV | 6.97 mV at ss_n40C_1v62 (6.3 sigma) | a1_trim | information |
| Output noise 10 Hz to 100 kHz at 10 mA, an estimate from .noise | 25.3 uV | 27.0 uV at ff_105C_1v98 | noise | information |

Each drawn cell also has a configuration of kind analog of its own, which passes DRC, LVS and one
row: `signoff/ldo_a1.toml` (tail margin), `signoff/ldo_a2.toml` (gm at least 150 uS on a stand-in
bias), `signoff/ldo_filter.toml` (tau at least 10 us) and `signoff/ldo_trimdac.toml` (every code
step within its bounds). The planted faults are caught: A2's swapped inputs by the undershoot row,
A2's bias sink drawn as two units (which moves the model's undershoot) by the quiescent row, the
trim code without its reset by the reset test, and the DAC's bit-3 track drawn on bit 1's by the
DAC's LVS. The cascoded first stage made the warm wake slower at every corner (design notes, warm
wake with the cascoded first stage); the accuracy rows it brought were judged worth more.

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
what CI runs (`.ci/run`, which also installs the Python packages and prints its wall and CPU
time). The whole of `.ci/run` took 1935 s on 8 cores in a fresh clone with an empty HOME
(2026-12-25) and printed 208.5 core-minutes of CPU time, over the 190 core-minutes that two hours
on a 2-core machine allow. A later whole run of the same circuits and benches, also on 8 cores in
a fresh clone with an empty HOME (2026-12-25), took 3769 s and printed 415.0 core-minutes: the
planted faults' reruns alone took 726 s against 398 s, so each simulation ran about 1.8 times
slower on that host, and on a 2-core machine of that speed CI would not end in two hours. In the
first run the function bench's 27 cold starts (76 run-minutes), the start bench (33), the powerup
bench (23) and the model (15) take most of it; the cuts made so far and the next ones are in the
design notes (CPU time of the sign-off, and its second pass).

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
