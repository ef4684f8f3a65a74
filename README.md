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
 VFB ──┴─[CAL: VREF]──> + ldo_a1 ──[iso]──┬── GATE ──> pfet 1000/0.15 ─┴── VOUT (200 pF MIM)
 VREF ─> ldo_softstart ─ VRS ──> -         │                │ R1 = R2 = 243 k ── VFB
        ldo_trimdac ═ ITP/ITN ═> A1        │                └ bleed 1 mA (EN to READY)
            ▲ T[4:0], HALF     A1 CMP ──> ldo_latch ── Q ──┐
            │                              │               │
   ldo_ctrl (d_cosim) <── CLK, EN, RST_N ──┼───────────────┘
   outputs through sky130_fd_sc_hd__buf_2  └── ldo_a2 (+ VOUT, - VFILT) <── ldo_filter <── VOUT
```

## Results

Every figure below comes from the schematic netlist (transistors with junction areas and estimated
wire loads), from `signoff sim signoff/birate-ldo.toml BENCH --corner tt_27C_1v80` unless the
corner column says otherwise. No block is drawn yet, so nothing is from an extracted layout, and
the Python model is not written yet. Limits are those of the birate-ldo specification.

RESULTS_TABLE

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
what CI runs (`.ci/run`, which also installs the Python packages). CI_TIME

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | One subcircuit a file: the leaf blocks, `ldo_core` (analog blocks wired), `ldo_logic` (the logic in d_cosim with its kit buffers) and `birate_ldo` (the IP) |
| `rtl/` | `ldo_ctrl.sv`, the sequencer and trim search, and its one-vector top for d_cosim |
| `benches/` | Plain ngspice decks, one for each bench of `signoff/birate-ldo.toml` |
| `scripts/` | Measurement code: the raw-file reader, settling and loop-gain measures |
| `tests/` | pytest tests of the measurement code, the logic testbenches, test decks in `tests/cases/` and planted faults in `tests/faults/` |
| `signoff/` | The sign-off configuration, the locked limits and the pending list |
| `doc/` | Design notes and the design-review table |
