birate-ldo datasheet
====================

birate-ldo is a capacitor-less low-dropout regulator that makes 1.2 V at up to 10 mA from a
1.62 to 1.98 V supply, for the clock and CDR domain of a SerDes lane. It is built on SKY130 with
1.8 V devices and needs no external capacitor: the 236 pF output capacitor is on chip. Two error
amplifiers drive one pfet pass device. A1 is a two-stage Miller amplifier with high gain and a
narrow band, and sets the DC accuracy. A2 is a wideband class-AB transconductor that compares
VOUT with a slow RC copy of itself, so it idles in steady state and pulls the gate only while the
load steps. A1's input offset is cancelled by a 5-bit current DAC, whose code a
successive-approximation search in the digital sequencer finds at every cold start.

Block diagram
-------------

::

   VIN ──┬──────────────────────────────────────────────────────────────┐
         │  ldo_bias ── 1 uA sinks ──> A1, A2, DAC                       │
         │                                                     ldo_pass  │
   VFB ──┴─[CAL: VREF]──> + ldo_a1 ──[iso]──┬── GATE ──> pfet 1000/0.15 ─┴── VOUT (236 pF MIM)
   VREF ─> ldo_softstart ─ VRS ──> -         │                │ 30 k + 30 k divider ── VFB
          ldo_trimdac ═ ITP/ITN ═> A1        │                ├ replica: I6 and the sink limit
                                             │                └ taps at ±1, ±2 % ──> ldo_watch ─> PRESET, A2 off
              ▲ T[4:0], HALF     A1 CMP ──> ldo_latch ── Q ──┐
              │                              │               │
     ldo_ctrl <── CLK, EN, RST_N ────────────┼───────────────┘
     (SystemVerilog)                         └── ldo_a2 (+ VOUT, - VFILT) <── ldo_filter <── VOUT

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 12 12 22 54

   * - Pin
     - Direction
     - Range
     - Function
   * - VIN
     - supply
     - 1.62 to 1.98 V
     - Regulator and logic supply
   * - VSS
     - ground
     - 0 V
     -
   * - VOUT
     - output
     - 1.2 V, 0 to 10 mA
     - Regulated output, 236 pF on chip, no external capacitor
   * - VREF
     - input
     - 0.6 V
     - Reference from the chip's bandgap, loaded by gates and switches only
   * - CLK
     - input
     - 2 MHz
     - Must run while EN is high and READY is low, and may stop once READY is high
   * - EN
     - input
     - 1.8 V logic
     - High runs the regulator, low powers it down and keeps the trim code
   * - RST_N
     - input
     - 1.8 V logic
     - Held low until VIN is in range; low clears the code, so the next enable runs the search
   * - READY
     - output
     - 1.8 V logic
     - High once the start or wake sequence has finished; low at once when EN falls

Operating range
---------------

The figures below hold over this range. The sign-off runs every bench at three corners of it:
tt_27C_1v80 (typical), ss_n40C_1v62 (slow devices and high passives, -40 C, 1.62 V) and
ff_105C_1v98 (fast devices and low passives, 105 C, 1.98 V), with 8 mismatch samples at each
corner where matching matters. The load-step, start and wake figures are without mismatch. With
mismatch at ss_n40C_1v62 the start and the wake overshoot further, and some samples undershoot or
overshoot a 0.5 to 10 mA step by more than 80 mV (undershoot 48.9 to 97.6 mV over 8 fixed-seed
samples, extracted core with the logic, in a run outside the sign-off's benches). ``make
crossings`` runs the short block benches at the four crossings of supply, temperature and passive
spread as well.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Min
     - Typ
     - Max
   * - Supply VIN
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Junction temperature
     - -40 C
     - 27 C
     - 105 C
   * - Load current
     - 0
     -
     - 10 mA
   * - Load step (edge)
     - 1 us
     -
     -
   * - CLK frequency
     -
     - 2 MHz
     -

Sequences
---------

The sequencer counts CLK edges after EN rises, behind a two-flop synchroniser, so each event
falls on a fixed edge. The counts below are those of the trim model (model/trim.py), which the
logic testbench checks edge for edge against the RTL; the analog times are the start bench's
on the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 46 14 14 26

   * - Event
     - CLK edge
     - At 2 MHz
     - What happens
   * - Cold start: EN rises, bias starts
     - 0
     - 0
     - HOLD keeps the gate at VIN, A1 settles as a comparator (CAL, HALF)
   * - Search strobes, MSB first
     - 7, 9, 11, 13, 15
     - 3.5 to 7.5 us
     - Each bit set, settled one cycle and latched the next
   * - Code valid, park
     - 16
     - 8 us
     - The analog blocks power down for two cycles
   * - Soft enable
     - 18 to 24
     - 9 to 12 us
     - A1's reference ramps from 0 to VREF, A2 on with VFILT preset from VOUT through 40 kOhm,
       M6's sink limit raised
   * - PRESET falls
     - 25
     - 12.5 us
     - VFILT released
   * - READY rises
     - 26
     - 13 us
     -
   * - Warm wake (code valid): EN rises
     - 0
     - 0
     - The analog part follows EN through a bias-good signal, with no clock edge
   * - PRESET falls, READY rises
     - 10, 11
     - 5 us, 5.5 us
     -
   * - EN falls
     - any
     - at once
     - READY low, sequencer cleared, trim code kept

In calibration A1 runs open loop with both inputs at VREF. During the first half of each trial
cycle M6 is diode-connected, so ITP settles where M6 carries its bias plus the trial's residual,
and the latch samples CMP's level on 0.25 pF. When the equaliser opens, the residual moves ITP
and M6 swings CMP away from that held level, and the latch decides on the sign of that departure
250 ns later. A residual of 0.25 LSB is read right at every corner (``a1_cmp``, extracted A1).
A1's first stage is cascoded and gives 63 to 71 dB at 0.1 and 10 mA (``a1_gain``), so the code
that the search finds with no load current holds to within 0.02 % from 0.1 to 10 mA.

VOUT settles within 1 % of its settled value in 10.6 to 12.5 us of a cold start (start bench, both
loads, three corners, extracted core). A warm wake settles in 1.88 to 2.62 us at tt_27C_1v80 and
ff_105C_1v98 and in 3.4 to 5.0 us at ss_n40C_1v62 (see Known limits).

Through the soft enable VFILT follows VOUT through 40 kOhm, so A2 keeps its zero, and A1's sink
limit is raised from about 30 to 270 uA, so A1 does not wind up while the gate comes down to the
pass device's threshold. Once READY is high, a slow-error detector (``ldo_watch``) watches the
divider's taps at 1 and 2 % either side of 1.2 V. If VOUT stays outside 2 % for about 2 us, it
presets VFILT to VOUT and disables A2, so A1 alone brings VOUT back, and it lets go inside 1 %. A
1 us load step never trips it. It is held off in power-down, calibration and the soft enable, and
draws about 0.8 uA.

EN may be tied to VIN. RST_N must then stay low until VIN is in range, and while it is low the
gate is held at VIN whatever the clock and the flops do. With a 10 us ramp of VIN, VOUT stays
below 10 mV at tt_27C_1v80 and ss_n40C_1v62 until the search ends, and below 0.59 V at
ff_105C_1v98 with no load, where the pass device's leakage charges it (powerup bench, extracted
core). The cold start runs once RST_N rises, and READY follows 12.75 us later at every corner and
load.

Figures
-------

Every figure of the specification, with the least, typical and greatest value over the three
corners (and over the loads and mismatch samples that a row runs), its limit and its source, from
the whole ``signoff run signoff/birate-ldo.toml`` of ``.ci/run`` in a fresh clone (2026-12-25). The
typical column is the worst value at tt_27C_1v80. "Extracted core" means the benches simulated
the extracted netlists of the drawn blocks (A1, A2, the filter and the DAC) with the pass device,
the output capacitor and the other blocks from their schematics. "Model" figures come from the
Python model, whose parameters the same run took from the block benches at each corner. The
noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

.. figures-begin (generated by scripts/datasheet_table.py, do not edit)

.. list-table::
   :header-rows: 1
   :widths: 40 10 10 10 14 8 14

   * - Figure
     - Min
     - Typ
     - Max
     - Limit
     - Unit
     - Source
   * - Whole IP: \|VOUT - 1.2 V\| after the logic's calibration, 0.1 and 10 mA, typical
     - 0.0674
     - 0.0674
     - 0.0674
     - ≤ 0.5
     - %
     - extracted core
   * - Whole IP: \|VOUT - 1.2 V\| after the logic's calibration, 0.1 and 10 mA, every corner
     - 0.0597
     - 0.0674
     - 0.0818
     - ≤ 0.5
     - %
     - extracted core
   * - Output within 0.5% of 1.2 V after calibration, 0.1 to 10 mA, every corner and mismatch sample
     - not run
     - 
     - 
     - ≤ 0.5
     - %
     - extracted core
   * - Undershoot, 0.5 to 10 mA load step with 1 us edges
     - 34.3
     - 50.1
     - 63.3
     - ≤ 80
     - mV
     - extracted core
   * - Overshoot, 10 to 0.5 mA load step with 1 us edges
     - 48.5
     - 62.0
     - 62.0
     - ≤ 80
     - mV
     - extracted core
   * - Loop phase margin at 0.1, 1 and 10 mA
     - 52.6
     - 59.7
     - 107
     - ≥ 45
     - deg
     - extracted core
   * - Cold start with calibration, to within 1% of the final output
     - 10.6
     - 11.4
     - 12.5
     - ≤ 20
     - us
     - extracted core
   * - Warm wake from power-down with the code kept, to within 1% of the final output
     - 1.88
     - 2.62
     - 4.96
     - ≤ 2
     - us
     - extracted core
   * - Quiescent current from VIN, no load, clock stopped
     - 75.5
     - 75.5
     - 75.5
     - ≤ 80
     - uA
     - extracted core
   * - A1's tail in saturation at 0.6 V input common mode: VDS minus VDS,sat
     - 158
     - 464
     - 784
     - ≥ 0
     - mV
     - extracted core
   * - Bias generator from EN to 90% of its final current (a share of the 2 us wake)
     - 0.0253
     - 0.0401
     - 0.113
     - ≤ 1
     - us
     - extracted core
   * - Model undershoot against the transistors, \|model - transistors\| / transistors
     - 11.2
     - 11.2
     - 27.0
     - ≤ 20
     - %
     - model
   * - Search logic against the model: failed checks
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - RTL in Icarus
   * - Search logic against the model: offsets checked (every code at least once)
     - 91.0
     - 91.0
     - 91.0
     - ≥ 32
     - 
     - RTL in Icarus
   * - Outputs unknown after reset, in Icarus
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - RTL in Icarus
   * - Routed logic: DRC and routing violations
     - 0
     - 0
     - 0
     - ≤ 0
     - 
     - routed logic
   * - Routed logic: worst setup or hold slack at the slow corner, 5% derate
     - 0.603
     - 0.603
     - 0.603
     - ≥ 0
     - ns
     - routed logic
   * - Routed logic: worst setup or hold slack at the fast corner, 5% derate
     - 0.118
     - 0.118
     - 0.118
     - ≥ 0
     - ns
     - routed logic
   * - Supply rejection at 100 kHz, 10 mA
     - 22.7
     - 26.4
     - 28.6
     - ≥ 25 (stretch)
     - dB
     - extracted core
   * - Power-down current from VIN at 27 C
     - 0.0115
     - 0.0115
     - 0.0115
     - ≤ 1 (stretch)
     - uA
     - extracted core
   * - A1 input offset before trim, sigma over mismatch samples (information)
     - 1.10
     - 1.10
     - 1.10
     - none (stretch)
     - mV
     - extracted core
   * - Trim DAC half range, referred to A1's input (smallest over corners)
     - 6.97
     - 8.21
     - 9.24
     - ≥ 0 (stretch)
     - mV
     - extracted core
   * - Output noise 10 Hz to 100 kHz at 10 mA, an estimate from .noise (estimate)
     - 23.3
     - 25.3
     - 27.0
     - none (stretch)
     - uV
     - extracted core
   * - Model: share of 1000 starts within 0.5% after trim (information)
     - 100
     - 100
     - 100
     - none (stretch)
     - %
     - model
   * - Warm wake to 1% with VFILT leaked to 0.25 V through power-down, as after a long power-down at 105 C
     - 1.88
     - 2.63
     - 4.96
     - ≤ 2
     - us
     - extracted core
   * - Undershoot of a 0.5 to 10 mA step with a 1 us edge straight after a warm wake's READY, clock stopped
     - 32.8
     - 47.9
     - 60.6
     - ≤ 80
     - mV
     - extracted core
   * - Loop phase margin with no external load (the divider's 20 uA only)
     - 31.3
     - 31.3
     - 35.2
     - ≥ 30
     - deg
     - extracted core
   * - Loop gain margin over the load sweep, no load to 10 mA
     - 11.1
     - 13.0
     - 47.4
     - ≥ 10
     - dB
     - extracted core
   * - VOUT's peak while VIN ramps from 0 in 10 us with EN tied to VIN and until the search ends, no load to 10 mA
     - 0.000378
     - 0.0139
     - 0.574
     - ≤ 1.26
     - V
     - extracted core
   * - VOUT's peak from the start of a 10 us VIN ramp with EN tied to VIN up to READY, no load to 10 mA
     - 1.20
     - 1.23
     - 1.27
     - ≤ 1.26
     - V
     - extracted core
   * - Code found by the whole IP's search against the code at which VFB meets VRS in the regulated state at 0.1 mA
     - -0.522
     - -0.512
     - -0.496
     - ≥ -0.75, ≤ 0.75
     - LSB
     - extracted core
   * - The search error over 8 fixed-seed mismatch samples at every corner
     - -0.832
     - 0.0338
     - 0.464
     - ≥ -0.75, ≤ 0.75
     - LSB
     - extracted core
   * - VOUT from 0.1 to 10 mA at the searched code, regulated core, over 8 fixed-seed mismatch samples at every corner
     - -0.0208
     - -0.00417
     - -0.00417
     - ≥ -0.1, ≤ 0.1
     - %
     - extracted core
   * - Back within 1% of the final output after VOUT and VFILT start off target in the regulated state, 0.1 mA
     - 2.67
     - 7.94
     - 8.86
     - ≤ 5
     - us
     - extracted core
   * - Back within 1% of the final output after VOUT and VFILT start off target in the regulated state, no external load
     - 4.87
     - 9.63
     - 12.7
     - ≤ 20
     - us
     - extracted core
   * - Smallest residual above which A1 and ldo_latch read every residual of either sign right after a -8 or +8 LSB trial, STROBE 250 ns after EQ falls
     - 0.25
     - 0.25
     - 0.25
     - ≤ 0.25
     - LSB
     - extracted core
   * - A1's first-stage DC gain, ITP against VFB - VRS, in the regulated state at 0.1 and 10 mA
     - 63.3
     - 70.8
     - 70.8
     - ≥ 60
     - dB
     - extracted core
   * - A1's first-stage DC gain over 4 fixed-seed mismatch samples
     - 50.1
     - 
     - 70.8
     - ≥ 60
     - dB
     - extracted core

.. figures-end

The accuracy row reads "not run" above because one of its 24 runs, ss_n40C_1v62 sample 3, printed
no figure: its 0.1 mA window moved by 7.4 mV, and the bench prints no error from a window that
moves by more than 1 mV. The other 23 samples read 0.008 to 0.086 %, the worst at tt_27C_1v80
sample 2, and the three corners without mismatch 0.060 to 0.082 % (function, extracted core).

Main curves
-----------

.. figure:: fig_loadstep.png

   Load step from 0.5 to 10 mA and back with 1 us edges at tt_27C_1v80 (loadstep bench,
   extracted core), with the model's rising edge dashed.

.. figure:: fig_loop.png

   Loop gain and phase at no load, 0.1, 1 and 10 mA at tt_27C_1v80 (loop bench, extracted core).

.. figure:: fig_start.png

   Cold start and warm wake at 0.1 and 10 mA at tt_27C_1v80 (start bench, extracted core).

.. figure:: fig_accuracy.png

   Output error after trim over 1000 cold starts from the model at tt_27C_1v80 (model bench).

.. figure:: layout_core.png

   The drawn core cells: ldo_a1, ldo_a2, ldo_filter and ldo_trimdac (``make layout-png``).

Model
-----

The model (``model/``) takes its parameters from the block benches at each corner, run by the
command bench ``model`` through the sign-off's own header and netlist, so the drawn blocks are
their extracted netlists there too. It holds the two-path small-signal loop, a large-signal load
step (the pass device's current and output conductance against its gate, A2's measured transfer
at the gate voltage it drives, A1's integrator and its output stage with the sink limiter), the
output noise of A1 and the divider through the closed loop, and the trim search with 1000 cold
starts for the post-trim accuracy. The same command simulates the transistor load step, and the
row model_undershoot compares the two at each corner. The figures below are those of the whole
run that made the table above.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Model figure
     - tt_27C_1v80
     - ss_n40C_1v62
     - ff_105C_1v98
   * - Undershoot, model (mV)
     - 44.5
     - 46.2
     - 40.0
   * - Undershoot, transistors in the same run (mV)
     - 50.1
     - 63.3
     - 34.3
   * - Difference (%, limit 20)
     - 11.2
     - 27.0
     - 16.4
   * - Output noise 10 Hz to 100 kHz at 10 mA, estimate (uV)
     - 25.2
     - 20.9
     - 29.5
   * - A1 offset sigma over 16 samples (mV)
     - 0.99
     - 0.98
     - 0.98
   * - Trim LSB at A1's input (mV)
     - 0.530
     - 0.450
     - 0.596
   * - Worst post-trim error over 1000 starts (%)
     - 0.19
     - 0.16
     - 0.19

The model's yield covers A1's offset, the trim's quantisation with HALF as drawn, the
comparator's memory (taken as 0.25 LSB, the resolution that ``a1_cmp`` reads) and the divider's
mismatch. It does not cover load regulation or the start residue, so its 100 % says nothing of
the one transistor sample of the accuracy row that gives no figure; the other 23 lie within
0.086 %. The model's offset sigma (16 samples of A1 alone) is a little lower than the 1.10 mV of
the a1_offset row (30 samples with A1 in its bench).

Logic
-----

ldo_ctrl is synthesised and routed by the stock OpenROAD flow for sky130hd (``make flow``) on a
60 um square die, and timed one corner at a time with the routed parasitics and a 5 % derate. The
flow reports no routing, antenna, slew, capacitance or KLayout DRC violation. The worst slack is
0.603 ns at the slow corner and 0.118 ns at the fast corner, both on hold paths; setup has 147 ns
and more at the 500 ns clock. The testbench against the trim model runs 91 cases (every code,
both ends of the range, comparator memory, EN falling at every phase and a stopped clock) with no
failure, and the reset test in Icarus finds no unknown output.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its figure and reason. The warm
wake takes 2.4 to 2.6 us at tt_27C_1v80 and up to 5.0 us at ss_n40C_1v62, and became slower at
every corner with A1's cascoded first stage, whose settling in the soft enable's state has not
been separated yet. At ss_n40C_1v62 the wake at 0.1 mA overshoots by about 0.1 V after a 5 us
power-down, and more after a shorter one, which leaves VOUT partly charged when EN rises. One of
the 24 mismatch samples of the accuracy row (ss_n40C_1v62, sample 3) is still settling in its
0.1 mA window and gives no figure, while the other 23 lie within 0.086 %. Two samples end the
search 0.82 and 0.83 LSB below A1's own null, and two samples at ss_n40C_1v62 and 10 mA leave
A1's first stage at 50 and 52 dB, where the trim DAC's steering switches lose their output
resistance. From
VOUT held at 0.6 V at 0.1 mA, A1 winds up and the output takes more than the 5 us of the recovery
row to come back. The model's undershoot is 27 % from the transistors' at ss_n40C_1v62.
