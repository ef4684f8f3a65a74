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
          ldo_trimdac ═ ITP/ITN ═> A1        │                └ replica: I6 and the sink limit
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
corner where matching matters. ``make crossings`` runs the short block benches at the four
crossings of supply, temperature and passive spread as well.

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
     - A1's reference ramps from 0 to VREF, A2 on with VFILT preset from VOUT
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

VOUT settles within 1 % in 10.3 to 13.7 us of a cold start (start bench, both loads, three
corners). A warm wake settles in 1.55 to 1.90 us at 10 mA but takes 7.1 to 9.4 us at 0.1 mA,
where the soft enable overshoots and only the light load discharges VOUT (see Known limits).

Figures
-------

Every figure of the specification, with the least, typical and greatest value over the three
corners (and over the loads and mismatch samples that a row runs), its limit and its source. The
typical column is the worst value at tt_27C_1v80. "Extracted core" means the benches simulated
the extracted netlists of the drawn blocks (A1, A2, the filter and the DAC) with the pass device,
the output capacitor and the other blocks from their schematics. "Model" figures come from the
Python model, whose parameters the same run took from the block benches at each corner. The
noise figure is an estimate from .noise, because ngspice has no periodic noise analysis and its
devices are silent in transient.

.. figures-begin (generated by scripts/datasheet_table.py, do not edit)

.. figures-end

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
row model_undershoot compares the two at each corner.

Known limits
------------

Every row that is not met stands in ``signoff/pending`` with its figure and reason. In short:
the warm wake at light load is slow because the soft enable overshoots; the function row at
ff_105C_1v98 and the accuracy over mismatch samples miss 0.5 %; and the model's undershoot is
further than 20 % from the transistors at one corner.
