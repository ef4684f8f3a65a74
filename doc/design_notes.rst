Design notes
============

Each entry is a failure met while building the first cut of birate-ldo, with its cause and the
fix that went in. Figures come from the schematic benches named in each entry.

Bias stuck near zero current at ss and -40 C
--------------------------------------------

The bias bench at ss_n40C_1v62 settled at 41 nA. A pfet_01v8 of w=2 l=1 needs about 1.19 V of
VSG for 1 uA there, and with the nfet's 0.68 V the stack needs more than 1.62 V. The bias mirror
now uses pfet_01v8_lvt devices, which need about 0.75 V.

Start-up pull-up outside the model's bins
-----------------------------------------

A start-up pfet of l=20 failed the BSIM model check at ss and -40 C (bin pshort_model.41, Pclm
below zero). The sign-off start-up file sets ng_nomodcheck, so only a hand run showed it. The
pull-up is now a stack of four pfets of w=0.42 l=4.

A2 starved at ss and -40 C
--------------------------

A2 idled at 3.4 uA because a plain pfet switch between IB and its bias diode had only about
0.87 V of VSG. The switch is now a transmission gate of an lvt pfet and an nfet.

A2 expansion too weak
---------------------

With a w=10 input pair A2 gave 2.3 times its rest current at 50 mV instead of the 3.7 times that
weak inversion promises, because the pair sat in moderate inversion and the kit's subthreshold
slope gives an nUT of about 45 mV. The input devices went to w=20 and both output mirror diodes
got source resistors, which raised the expansion at the same idle current.

Loop oscillating with a strong A2
---------------------------------

The first core had fourteen A2 output units a side (gm about 900 uS) and a 2 pF Miller
capacitor in A1. The loop bench at tt_27C_1v80 gave -46 degrees of phase margin at 1 mA with a
28 MHz crossover, and the load-step bench oscillated from its operating point. A1 alone crossed
at 2 to 5 MHz, above the output pole, which is a double integrator. A2 now has one output unit a
side (gm 72 uS) and A1's Miller capacitor is 20 pF, which gave 61, 77 and 64 degrees at 0.1, 1
and 10 mA. The price is A2's large-signal current, down to about 5 uA at 50 mV, so the load step
undershoots by hundreds of millivolts. The load-step limit needs the expansive A2 and
load-tracking I6 of the architecture, which this cut does not have yet.

Load step oscillating during the ramp
-------------------------------------

The 590 mV undershoot of the loadstep bench at tt_27C_1v80 is not a slow droop. VOUT rings at
about 20 MHz with up to 0.4 V of swing from the first 100 ns of the 0.5 to 10 mA ramp, and the
ringing dies out only once the load is flat at 10 mA. The loop bench shows 62 degrees at 2 mA but
only 7 to 10 dB of gain margin from 2 to 6 mA, and A2's gain grows 2.5 to 3 times at 40 mV of
error, so a large error closes a loop with no margin left.

We tried adding comparator boosts to A2. Each boost compares a copy of one output current
against a threshold from IB and switches a large device onto the gate past about 25 mV of error.
A comparator that watched only its own side latched the core at VOUT = VIN at the operating
point, because A2's branch currents rise together when its inputs sit near VIN. Weighing each
copy against twice the opposite copy fixed that. The boosts add no small-signal gm and cost the
loop bench only a few degrees, but the load step became a relay oscillation between the two
boosts with 0.9 to 1.2 V of undershoot. Boosts of about 10 to 50 uA a side, and a sink boost
alone, all did the same.

Doubling I6 and the sink limit, with weak boosts still in, gave 433 mV and 182 mV and kept
ringing at 10 mA. The gate is driven by a current into its capacitance on top of an integrating
output, so any large-signal gain that does not also lower the gate's resistance makes the loop
less stable. None of these changes went in.

A weaker A2 against the slow corner
-----------------------------------

Halving A2's output devices (w=0.5) on a copy removed the ringing and brought the undershoot at
tt_27C_1v80 from 592 to 276 mV (overshoot 126 mV), with 12 to 20 dB of gain margin and A1's gain
above 80 dB. It also cut the phase margin at 0.1 mA to 45.0 degrees at typical. A 25 pF Miller
capacitor restored 52 degrees there, but gave 332 mV of undershoot and 37 degrees at
ss_n40C_1v62 and 1 mA, where the present circuit has 45.4. Output devices of w=0.75 with 20 pF
gave 41.6 degrees at the same slow point (its load step was not run). The phase-margin row holds at every corner only with the present A2, so it stays,
and the trade between light-load margin at ss and the load step is left for the corner work.

Logic names that collide with keywords
--------------------------------------

``soft`` is a SystemVerilog keyword, so the soft-enable phase is ``soft_phase``. Icarus 13 does not
take ``inside`` in continuous assignments, so plain comparisons are used. In ngspice expressions
``eq`` is an operator, so ``v(eq)`` fails in ``let`` and ``wrdata`` (it works in ``meas``), and
``let x = a > b`` is read as output redirection: benches use ``gt``.

vlnggen library name
--------------------

``ngspice vlnggen`` names its library after the first source that ends in ``.v``. With only
``.sv`` sources it wrote a file called ``.so``. The Makefile links the cosimulation top as a
``.v`` file, which Verilator still reads as SystemVerilog.

Testbench inputs with no edge
-----------------------------

Inputs set at their declaration make no edge in Icarus, so the asynchronous clears never fired and
every output stayed X. The testbench now starts its inputs at X and drives them at 1 ns.

EQ glitch at the deciding edge
------------------------------

EQ as the trial phase ANDed with CLK glitches at the edge that ends the trial cycle, which is the
moment the latch decides. A falling-edge copy of the phase now blanks that edge. This was found by
reading the logic, since d_cosim's zero-delay evaluation cannot show it.

A1 DC gain short of 80 dB
-------------------------

The first A1 gave 74.7 dB, with 31.8 dB from the first stage, because the lvt pair at l=1.33 has
an output conductance of 0.42 uS a device. The pair went to w=30 l=2.67, the mirror to l=3 and the
I6 units to l=4. A1 alone then gives 83.3 dB (a1_offset, tt_27C_1v80), and the tail margin at
ss_n40C_1v62 drops to a still-positive 223 mV. With A2 and the pass gate on its output, the loop
bench reads 79 dB, 1 dB short of the plan.

Second stage tripping away from balance
---------------------------------------

M6 at l=1 did not replicate the l=3 mirror, so the second stage tripped with ITP 44 mV away from
ITN and EQ would have released the comparator far from its trip point. The mirror W/L is now 2 and
M6 is w=32, which puts the trip 3 uV from balance.

Comparator memory through the switched-out Miller capacitor
-----------------------------------------------------------

With Cc switched out for calibration, its floating plate followed CMP's rail-to-rail swing below
VSS and turned the open nfet switch on, so the last trial's charge leaked into ITP. A transmission
gate now shorts Cc while CAL is high. About 0.1 LSB of memory remains at a 0.5 us read (a1_cmp,
tt_27C_1v80), which is listed.

Bench traps in the A1 benches
-----------------------------

The a1_cmp deck first took its DC trip points with EQ high, since its EQ source started high, and
read 2.4 mV off. EQ now rises at 3 ns. A replica latch driven through 100 kOhm with no capacitance
never tripped, because its kickback held the input down. It now has 100 fF on its input, standing
for the drain and switch capacitance on CMP. Values made with ``let`` are lost when a new plot
starts, so benches carry them with ``set x = $&x``.

First guesses at the wake oscillation
-------------------------------------

Before the cause below was found, the wake's ringing at 10 mA was taken for A1 winding up while
VFB sat near zero, with A2's source current (36 uA at 200 mV) too weak against A1's 51 uA sink
limit. Two changes were tried on a copy: a sink limit of about 22 uA, and that limit with two A2
output units a side. Both made the cold start oscillate too, so neither went in.

Limit cycle at no load
----------------------

With no external load the divider's 2.5 uA is the only load, the output pole falls to about
1 kHz, and the loop bench gives 11 degrees (tt_27C_1v80, iload 0.1 uA). At READY the bleed's
release is a 0.9 mA load drop, VOUT overshoots by about 160 mV, and the loop then runs a slow
limit cycle of about 1.14 to 1.36 V, because the 2.5 uA divider alone discharges 200 pF at
12.5 mV/us. The quiescent bench reads its current through this cycle. It is listed.

Warm wake oscillating with A1 unbiased
--------------------------------------

At tt_27C_1v80 the start bench's warm wake rang at 7 to 15 MHz between about 0.6 and 1.6 V at
10 mA, and t_wake_us was not measured. At 0.1 mA the same ringing ended with VFILT at 1.79 V, and
the 5 us that the bench reported was the time to settle near 1.68 V. Waveforms of A1's bias line
showed the cause. IB is held at VIN in power-down and carries the gates of 34 mirror devices, and
the 1 uA from ldo_bias took about 2 us to bring it down, so A1's tail, I6 and sink limiter were off
for the first 2 us of the wake. A2 starts within 0.1 us and sees VOUT near 0 V against the held
VFILT. With no Miller loop on the gate, A2's path is a double integrator (gate, then output
capacitance) and it rings. By the time A1's bias arrived, the PRESET pulse had copied the ringing
level into VFILT, and A2 then held VOUT near that level. Holding PRESET through the wake stopped
the ringing but left VOUT near 0.6 V for 2 us, which confirmed that A1 was the missing half.

ldo_bias now gives A1 8 uA into an eight-unit diode, and IB settles within 0.5 us. The
unit current is unchanged, and the A1 block benches feed 8 uA. This costs 7 uA of quiescent
current.

With A1 biased, the wake at 0.1 mA still spent over 1 us recovering from the bleed's release at
READY, which lifted VOUT by about 120 mV. The bleed is now on in the cold start only. The wake
runs with A2 connected and PRESET off, which is the regulated state that the loop bench checks.

Warm wake toward a leaked VFILT
-------------------------------

The wake above drove VOUT toward the VFILT held through power-down. The filter_hold bench
(ldo_filter alone, EN low, VOUT at 0 V) reads a drift of 3.76 mV/ms from 1.2 V at ff_105C_1v98,
1.03 V after 50 ms, and an operating point of 0.254 V, so any power-down longer than about 3 ms at
105 C leaves VFILT more than 1 % off. At tt_27C_1v80 the drift is 0.30 mV/ms toward 0.90 V. The
start bench with ``leak=1`` pulls VFILT to 0.25 V during its 5 us power-down through a bench
switch that stands in for that leakage. With the wake of the note above, VOUT sat at 0.83 V until the PRESET
pulse at 2.25 us, then rose to 1.76 V and had not settled 15 us after EN (tt_27C_1v80, 1 mA), while
READY rose at 3.25 us.

Holding PRESET through the whole wake, with the bleed off and the reference stepped, was tried
first: it takes the held VFILT out of the wake, but the loop rang at 10 mA and VOUT went to
1.8 V at 0.1 mA, where only the load discharges it (start, tt_27C_1v80). A wake with a valid
code now runs the cold start's soft enable: PRESET on, the bleed on and A1's reference ramped, then
PRESET off, the bleed off and READY. Nothing in it depends on the held VFILT, so start with and
without ``leak=1`` gives the same figures: 5.56 us at 0.1 mA and 4.41 us at 10 mA (tt_27C_1v80), against
2.60 us and 1.94 us for a wake toward a fresh VFILT. The soft enable went from eight to five
clock cycles (five of the ramp's 0.5 us time constants), which also brought the cold start to
12.1 us and 10.9 us. The 2 us limit is missed: at 10 mA VOUT is within 1 % from 2.7 us until the
bleed's release at 4.25 us adds 34 mV, and at 0.1 mA that release adds 120 mV, which only the load
and the divider discharge. The settled flag that told a first soft enable from a wake went, since
every start with a valid code now runs the same sequence.

Soft enable at ff_105C_1v98, first look
---------------------------------------

The function bench at ff_105C_1v98 reads 56.3 % at 0.1 mA with the five-cycle soft enable. Its
waveforms show the gate falling to about 0.5 V as soon as HOLD is released and A2 is enabled, VOUT
at VIN, and the gate then coming back only to about 1.6 V, which leaves the pass device conducting
more than the bleed and the load; PRESET's release then hands A2 a VFILT near VIN. With the
eight-cycle soft enable the same bench read 1.7 %, but the same waveforms show VOUT at VIN for
3.5 us, a collapse to 0.3 V, and at 10 mA a limit cycle between 0.8 and 1.45 V whose mean happened
to be near 1.18 V; so the corner was broken before the change. What pulls the gate down at A2's
enable and what holds it near 1.6 V was found later (see the entries below).

Drawing ldo_filter and ldo_trimdac
----------------------------------

Both blocks are drawn by ``layout/draw_core.py`` and checked with ``signoff extract`` and the
drc and lvs checks of their own configurations. These failures were met on the way.

In the first filter layout EN and PRESET reached only their inverters. The transistor function
placed the gate contact pad 0.2 um below the diffusion while the gate stripe ended 0.13 um below
it, so the pad and the gate did not touch. A poly neck now joins every gate to its pad.

The next filter layout failed li.3 and m1.2 in both KLayout and Magic at the w=2 preset
switches. Their contact columns reach the diffusion's edge, and a gate pad 0.25 um from the
diffusion left 0.155 um of li and 0.13 um of met1 to them. The gate contact now sits 0.3 um from
the diffusion.

In the DAC the dummies first shared the IB gate bar of their row. A dummy with source and drain on
VIN but its gate on IB is not a shorted device, so LVS kept it and counted eight pfet groups
against seven. Every dummy gate is now tied to VIN through li to its source, and the IB bar runs
only over the active columns, 0.64 um higher, to pass above the dummies' gate pads.

The half unit's VSS side dropped to the VGND rail in met1 straight through the gate pad of its own
switch, which shorted halfb to VSS. That drop now steps right of the pad. A li strip that ended
exactly at a dummy's gate contact failed li.5 (0.08 um enclosure), so the contact has a full
0.33 um li pad.

The extracted filter reads tau = 16.7 us at tt_27C_1v80 against 15.6 us for the schematic. Magic
extracts the 60 folded bars as ``sky130_fd_pr__res_high_po_0p35`` of l=43, a model of its own in
the kit, and adds 0.34 pF of wiring. At ff_105C_1v98 the extracted tau is 13.7 us, above the
10 us limit.

The DAC's step row holds at the three corners with no mismatch (0.997 to 1.0004 LSB). With 30
mismatch samples at tt_27C_1v80 on the extracted netlist the steps spread from 0.52 to 1.66 LSB,
widest at the MSB's transition, where 16 units meet the 15 of the lower bits. This is the unit
mismatch of w=1 l=4 devices at 21 nA, not the layout, and the row is not run with samples.

A2 mirrors without cascodes
---------------------------

The first cut of the new A2 (class-AB input cell on units of the bias core's density, one pmos
diode and four output units a side) gave 353, 260 and 443 uS at tt_27C_1v80, ss_n40C_1v62 and
ff_105C_1v98, and an output resistance of 111 kOhm at tt. The input devices tracked the bias
core to within 15 %, but the output units sat at 1.0 V of VSD against their diode's 0.56 V, so
the mirror gained 1.05 to 1.24 over the corners and the output current moved 5.6 uA as the gate
went from 0.4 to 1.5 V. Cascoding both sides of every signal mirror fixed the ratio and raised
the resistance in the middle of the range above 1 MOhm.

A2 peak lost in its cascoded diodes
-----------------------------------

With the cascode bias set for about 0.15 V across the main devices at rest, the peak at 300 mV
fell to 36 uA at tt_27C_1v80. At a large input the diode's cascode source rises with its VSG, the
main diode device drops into triode, and its gate, which is also the input devices' drain,
collapsed to 0.5 V and starved the input device. Plain diodes with cascoded outputs kept the
peak but mismatched the VSD again (1.4 uA of offset current, 160 to 250 uS). The cascode bias
diodes are now long (pmos w=0.42 l=4, nmos w=0.42 l=8), which leaves 0.4 V across the pmos mirror
at rest and holds 70 to 147 uA at 300 mV over the corners. The price is the top of the output
range: the output resistance is 234 kOhm at 1.4 V but 140 kOhm at 1.5 V (a2_dc scan, tt).

A2 offset current with mismatch (open)
--------------------------------------

With 30 mismatch samples the a2_offset bench reads a sigma of 2.09 uA at tt_27C_1v80, four
times the 0.5 uA that keeps 4 sigma below a third of A1's I6. A pfet_01v8_lvt of 1 um2 has a
threshold sigma of about 11 mV, and in weak inversion that is 20 % of its current. Removing the
mismatch of one group at a time on a copy pointed at the sink path's single-device pmos mirror
(d2 to m7) first, then the nmos mirror and the input devices. Mirror devices of 2.9 times the
area cut the sigma only to 1.85 uA and raised the phase lag at 20 MHz from 14.7 to 18.2 degrees
at ff_105C_1v98, so they did not go in. A larger sink path that stays wideband needs more
current than A2's 25 uA.

With the nmos output units cascoded (see the second operating point below) the same bench reads a
sigma of 1.22 uA on the extracted A2 (30 samples, tt_27C_1v80), from -2.60 to 2.03 uA. That is
still above the 0.5 uA target.

A2 follower gates held low in power-down
----------------------------------------

The a2_dc bench reads 759 nA of supply current with A2 disabled at ff_105C_1v98, mostly leakage
through the input devices and the follower limiters. Pulling the follower gates (ya, yb) to VSS
while off made it 98.7 uA, because the follower's input device then conducts backwards from the
source node into the grounded gate node while d1 is held at VIN. That change did not go in.

A2 output resistance at the top of the range (open)
---------------------------------------------------

The a2_dc scan at tt_27C_1v80 reads 140 kOhm at a gate of 1.5 V against 234 kOhm at 1.4 V and
over 1 MOhm in the middle. The pmos cascode bias is not the cause. Bias diodes of l=3 and l=2.5
raised the cascode gate by about 0.07 and 0.14 V and gave 141.5 and 143.8 kOhm at 1.5 V, while
the peak at ss_n40C_1v62 fell to 59 and 53 uA. The bias stays at l=4 and the cause is not found.

The operating point at a gate of 1.3 to 1.5 V corrects that. The output cascode's source (opm)
rises from 1.39 to 1.53 V over that span, so the cascode, not the main device, leaves saturation,
and the raised biases above were simply too small to move it. A separate, higher bias for the
output cascodes alone (a second diode of l=1.5 or l=2) gave 163 to 200 kOhm at 1.5 V at tt, but
it left the output units at a lower VSD than their diode, which gave -0.7 to -2.3 uA of offset
current and only 35 to 45 uA of source peak at ss_n40C_1v62, so it did not go in either.

Drawing ldo_a1
--------------

A1 was redrawn from the final schematic with the estimated wire loads taken out of it. The lvt
mirror and its cascodes are each in common centroid (3a 4a 4b 3b and 3 4 3 4 3 by finger), and the
28 units of w=8 l=4 on IB (tail, bias diode, I6, limiter and cascode bias) are interleaved over
three rows with dummies at the row ends. The first drawing passed DRC (KLayout deck and Magic) and
LVS (74 devices, 14 ports), with 1450 fF of wiring and 15572 um2 of area.

The Miller capacitor's bottom plate is on mc, because the schematic names CMP first and the top
plate comes first. The mc node therefore carries the plate's 238 fF of parasitic capacitance, the
largest wiring load after tail (320 fF, mostly the pair's own well).

With the extracted A1, filter and DAC the loadstep bench read 69.6 mV of undershoot and 80.4 mV of
overshoot at tt_27C_1v80, against about 56 and 65 mV on the schematic. Which wire causes the move
is not found yet.

Drawing ldo_a2
--------------

A2 is drawn by ``layout/draw_core.py`` in the rows of A1, with the schematic's topology and sizes.
The eight input units are in common centroid in one row (a 1 c 2 2 c 1 a, dummies at the ends),
and the six bias units on pb over two rows (b0 c a and n a c). Every cascode is drawn on its main
device's diffusion as a stack of two gates, so d1m, d2m, m7m and n8m have no contact and no wire.
The three pmos output stacks are interleaved with the d1 and d2 diodes and M7 (o d2 o d1 m7 o),
and the three nmos output units sit round the M8 stack (o o m8 o), each group with dummies at its
ends. The first drawing passed DRC (KLayout deck and Magic) and LVS (48 devices, 7 ports) against
a copy of the schematic without its wire estimates. All sizes were drawn as given.

The low-frequency transconductance does not move with the layout: a2_ac reads 243.27, 194.17 and
311.47 uS at tt_27C_1v80, ss_n40C_1v62 and ff_105C_1v98, extracted and schematic alike.

A2 band lost in its wiring
--------------------------

The first layout halved the bandwidth. With 494.7 fF of wiring, a2_ac at tt_27C_1v80 read a gm
band of 39.2 MHz and 42.2 deg of lag at 20 MHz, against 225.2 MHz and 11.6 deg on the schematic.
Every net ran to a trunk beyond the widest row (45 um), d1 and d2 were neighbours in three
channels, ya and yb among the trunks and in the channels, and each cascode source ran between two
rows.
With the rows narrowed, d1 and d2 still had 10.3 fF between them. Removing the wiring capacitance
of one group of nets at a time from a copy of the extracted netlist (at 346.7 fF) pointed at d1
and d2 first (6.7 deg less lag), then the follower nodes (4.9 deg), then n8, GATE and opm
(2.3 deg). At that stage ya and yb had 10.8 fF between them.

These changes brought it to 274 fF, in this order:

========================================================  =========  ========  ==============
Change                                                    Wiring fF  Band MHz  Lag at 20 MHz
========================================================  =========  ========  ==============
first drawing                                             494.7      39.2      42.2 deg
narrower rows, fast nets on the nearest trunks            398.1      60.4      28.5 deg
channel order keeping opposite swings apart               404.5      66.4      26.3 deg
cascodes stacked on their main devices                    346.7      72.9      22.8 deg
rows flush against the trunks, trunks ordered by swing    297.4      92.9      19.0 deg
power-down pulls moved, bias units reordered              292.9      94.2      18.9 deg
tracks at the minimum met2 width                          274.0      101.1     18.0 deg
========================================================  =========  ========  ==============

With VP rising, d1, n8 and yb fall while d2, GATE, ya and sb rise. No two nets of opposite sense
are neighbours among the trunks or in a channel, and quiet nets (VIN, VSS, opm, cp, sa) stand
between them.

The remaining lag is still above the schematic's at every corner (a2_ac, extracted):

================  ==============  ==============  ================  ================
Corner            Band, ext MHz   Band, sch MHz   Lag, ext deg      Lag, sch deg
================  ==============  ==============  ================  ================
tt_27C_1v80       101.1           225.2           18.0              11.6
ss_n40C_1v62      91.9            264.4           20.1              12.2
ff_105C_1v98      93.4            149.7           18.2              13.2
================  ==============  ==============  ================  ================

In the loop bench with the extracted A1, filter and DAC, the extracted A2 takes the phase margin
from 50.4 to 46.6 deg at ff_105C_1v98 and 1 mA, from 5.97 to 5.36 deg at ss_n40C_1v62 and 10 mA,
and from 102.3 to 97.1 deg at tt_27C_1v80 and 10 mA. The rest is mostly track length: the input
and mirror rows are 20 um wide, and the common centroid spreads d1 and d2 over all of it.

Layout fault in the trim DAC
----------------------------

A fault is planted in a copy of the project and its build, so a patch to ``layout/draw_core.py``
leaves the copied GDS as it was unless the fault's build remakes it. The entry therefore has
``build = "make -s layout"``, which redrew all four cells in the copy. The planted fault draws bit 3's bus track at bit 1's height, which shorts u3 to
u1. LVS of ``signoff/ldo_trimdac.toml`` catches it (seven pfet groups in the schematic, six in the
layout).

The estimated wire loads of the A2 schematic were removed once it was drawn, since LVS refuses
ideal elements, and A2's own gm row runs a bench with a 1.05 uA stand-in for the bias core's
output, which is not drawn.

Soft enable at the slow and fast corners
----------------------------------------

The failure comes from the order of the controls at the end of the search. CAL falls, HOLD is
released and the ramp starts at the same clock edge. CAL's fall reconnects A1's Miller capacitor,
which calibration keeps shorted, between CMP and ITP, and closes A1's output switch onto the gate,
so the gate is dragged from VIN toward ITP and M6 turns on to its sink limit. In the function
bench at ff_105C_1v98 (the blocks as they stood before the loop work) the gate fell from 1.98 to
1.18 V within 25 ns of HOLD's release and VOUT went from 0.06 to 1.48 V. At tt_27C_1v80 VOUT
reached 1.13 V within 50 ns and rang at about 25 MHz for 1 us. The ramp did not start from 0 V
either, because the bypass left VREF's charge on A1's input gates (VRS started at 0.22 V at ff).
So no corner had a soft start. At ss_n40C_1v62 VFILT then lagged VOUT by 0.15 to 0.2 V, because the
filter's minimum-size isolation gate in series with the preset switch barely conducts at mid-rail
at 1.62 V and -40 C, and A2 matched A1's sink limit, which stalled VOUT near 0.9 V.

A fix was first built on a copy of the tree: A1 is switched off for two clock
cycles after the search (its clamps recharge Cc and VRS is discharged), a bias-good signal from
ldo_bias releases HOLD and the ramp reset, and the bleed goes. On that copy the function bench read
0.18 % at tt_27C_1v80 and 0.32 % at ss_n40C_1v62 and still failed at ff_105C_1v98 (55.9 %), and the
warm wake took 3.9 to 7.5 us, because A1 must lift ITP from its power-down clamp to M6's trip
through Cc before it can move the gate. A1 needs ITP held near its trip level in power-down, and
the filter needs a fast preset path at every VOUT. The fix that went in follows.

Soft enable at ff_105C_1v98: VOUT held at VIN
---------------------------------------------

The 64.6 % of the function bench at ff_105C_1v98 was a second stable state, not a slow start.
Once VOUT had gone to VIN, A2 saw both inputs near VIN and sank more than it sourced with no input
difference: about 70 uA net at ff_105C_1v98 (VOUT and VFILT at 1.975 V), 21 uA at tt_27C_1v80
(1.79 V) and 7.5 uA at ss_n40C_1v62 (1.40 V), against A1's I6 of 12, 8 and 5.4 uA, so the gate
stayed near 1.27 V. The same imbalance made any VFILT left above VOUT at PRESET's fall hold VOUT
there for the filter's time constant. The sequence below avoids the state, and A2's nmos output
units are now cascoded (see the second operating point below).

Calibration charge at the end of the search
-------------------------------------------

As found before, CAL's fall reconnected Cc with CMP at a comparator rail and VRS kept VREF's
charge. The logic now parks the analog blocks for two cycles after the search: ENBUF falls, A1's
clamps put VIN across Cc with ITP at VSS, and the soft start's reset empties VRS to VSS. The soft
enable that follows starts from the state of a power-down, so a cold start and a warm wake run
the same analog sequence. The bleed is on through the search and the park phase only.

Gate released before A1 is biased
---------------------------------

At a wake the bias takes 0.4 us (tt_27C_1v80) to 0.6 us (ss_n40C_1v62) to bring A1's IB down, and
a ramp started at EN was finished before A1 could follow it (ss_n40C_1v62, function, 15 % at
0.1 mA). A bias-good signal now holds the gate, equalises A1's first stage and holds the ramp
at VSS until a unit of A1's bias mirror drives 1.6 MOhm past an inverter's threshold. The
equaliser was meant to leave ITP at M6's trip, but ITP still read about 0.05 V at bias good
(start, tt_27C_1v80, 0.1 mA), so A1 still lifts ITP through Cc. The signal acts with no clock. It
sits in ``ldo_core`` for now, because six benches instantiate ``ldo_bias`` with its present ports.

Soft enable running away at light load
--------------------------------------

With VFILT tied to VOUT by the preset switch, A2 has no input and the soft enable is A1's loop
alone. At 0.1 mA the gate slewed from VIN through the pass device's threshold with A1 wound up,
and VOUT reached 1.7 to 1.9 V within 0.2 us (function, ff_105C_1v98), which only the load
discharges. The preset path now has 10 kOhm in series, so VFILT lags VOUT by about 70 ns and A2
pushes the gate up while VOUT rises fast. A2 stays enabled through the soft enable. With 25 kOhm
A2 outran A1's sink limit at ss_n40C_1v62 and VOUT stalled near 0.9 V (3.8 % at 0.1 mA).

Preset switch off at mid-rail
-----------------------------

The w=2 transmission gate of normal devices in series with the isolation switch barely conducted
at VOUT near 0.8 V at ss_n40C_1v62, and VFILT lagged VOUT by 0.4 V. The preset switch now runs from
VOUT straight to VFILT through lvt devices. Its leakage in power-down now drains the held VFILT
(filter_hold, ff_105C_1v98: 324 mV/ms), which the sequence no longer uses. filter_tau reads
12.7 us at ff_105C_1v98.

VFILT released off VOUT
-----------------------

PRESET fell while VOUT still followed the ramp, or just after the bleed's release had lifted it,
and A2 then held VOUT at VFILT (tt_27C_1v80, 1.8 % at 0.1 mA with the bleed released one cycle
before PRESET). The soft start is now bypassed one cycle before PRESET falls, and no bleed is
released after the ramp has started.

Load error at 10 mA
-------------------

With the start fixed, the function bench reads -0.39 % (tt_27C_1v80), -0.49 % (ff_105C_1v98) and
-0.50 to -0.57 % (ss_n40C_1v62) at 10 mA, against -0.12 to -0.17 % at 0.1 mA. VFILT equals VOUT
within 4 mV there and A2's output is under 1 uA. A1 itself moves ITP by 0.2 V between the loads
with 3 mV at its input (ss_n40C_1v62), a first-stage gain near 37 dB. The pass stage's replica
diode on the gate carries 80 uA into M6 at 10 mA, which is the gate loading of review finding W3.
The replica is now w=3 instead of w=5. The loop bench's operating points then move VOUT by
-0.17, -0.29 and -0.21 % from 0.1 to 10 mA at tt, ss and ff (extracted core), against -0.25, -0.76
and -0.37 % before. A replica of w=2 gave -0.15 % at ss but left 8.6 dB of gain margin at ff and
10 mA.

Light-load soft enable still marginal (open)
---------------------------------------------

At 0.1 mA the wake still winds A1 up when the gate crosses the pass device's threshold. VOUT
overshoots by 0.1 to 0.3 V and runs a slow cycle while PRESET is on, so t_wake_us is 3.98 us
(tt_27C_1v80), 4.09 us (ss_n40C_1v62) and 8.85 us (ff_105C_1v98). Starting the ramp 0.3 us after
bias good, so that A1 could first bring the gate to threshold, gave 4.00 us at tt_27C_1v80 and did
not go in. The same mechanism makes the 0.1 mA figure of the function bench at ss_n40C_1v62
depend on where the cycle stands when PRESET falls: -0.12 % and 1.00 % on two runs whose
netlists differ only in comments and in a logic flop that drove nothing. A faster ramp (two
sections of 42 and 28 kOhm) gave 1.55 us at 10 mA but 107 mV and 271 mV of cold-start overshoot,
so it did not go in either.

On the extracted core (A1 with the smaller Miller capacitor, the w=3 replica and 236 pF at VOUT)
the light-load case got worse. The function bench at ss_n40C_1v62 reads +13.8 % at 0.1 mA: VOUT
reaches 1.45 V in the soft enable, PRESET falls with VFILT at 1.42 V, and A2 then holds VOUT near
VFILT, which decays by about 2 mV/us. The warm wake at 0.1 mA reads 3.75 to 4.77 us over the
corners, while at 10 mA it is 1.55 to 1.90 us. With no load the iq bench finds VOUT still at
1.226 V (tt_27C_1v80) and 1.429 V (ss_n40C_1v62) 50 us after EN.

The waveforms of that function run at ss_n40C_1v62 show the sequence. After bias good the gate
must fall from 1.62 V to about 0.72 V before the cold pass device conducts, and A1 winds up on
the way (ITP at 1.2 V at 11.5 us). VOUT then jumps to 1.57 V and is at 1.445 V when the ramp is
bypassed. A1 answers with ITP at 0.01 V and its full I6 of 5.4 uA into the gate, but A2, with
VOUT 6 to 40 mV under the VFILT it last saw, sinks more than that, so the gate stays at 0.73 V
and CMP at 0.79 V. A longer PRESET phase, or a ramp held until the gate reaches the pass
device's threshold, is the next thing to try.

The soft enable now runs six cycles with PRESET on instead of four, so A1 brings VOUT back from
the overshoot while A2 still sees VFILT following VOUT. The function bench on the extracted core
then reads -0.29 and -0.46 % at ss_n40C_1v62 (was +13.8 and -0.42 %), +0.17 and -0.48 % at
tt_27C_1v80 (was -0.38 and -0.51 %) and -0.35 and -0.56 % at ff_105C_1v98, at 0.1 and 10 mA. The
price is the light-load wake: start at 0.1 mA reads 8.7 us at tt_27C_1v80 and 7.1 us at
ss_n40C_1v62 (was 3.7 and 4.8 us), because PRESET now falls while VOUT is still high from the
overshoot of up to 390 mV and only the load discharges it. The wake stays listed, and the overshoot
at the pass device's threshold is still the cause to remove.

Power-up with EN tied to VIN
----------------------------

The powerup bench ramps VIN from 0 in 10 us with EN tied to VIN, runs CLK from the start through a
kit inverter on VIN, and releases RST_N 2 us after the ramp. The review's power-up case had VOUT
at 1.37 V (tt) and 1.59 V (ss) before the start had finished, and the bench finds 1.397 V at
tt_27C_1v80 and 1.590 V at ss_n40C_1v62, at 0.1 mA. The peak does not come from the power-up,
though. Until the search ends the gate stays within about 10 mV of VIN once VIN is above 1 V, and
VOUT reads 10 mV or less at tt and ss. At ss_n40C_1v62 and 0.1 mA the gate is released at
21.4 us. It falls through the pass device's dead zone while ITP winds up to 1.25 V, and VOUT
reaches 1.595 V at 22.7 us, 2 us before READY. This is the overshoot of the light-load soft
enable (design review finding D2). The start bench's cold start at 0.1 mA peaks 187, 394 and
93 mV above its final value at tt, ss and ff, which is about where the power-up's 1.397, 1.590
and 1.289 V lie. No circuit was changed for the power-up, since the
cure is the soft enable's own (the architecture, "DC authority and recovery"). The row on the
peak up to READY stays listed until then. The calibration itself runs as at a cold start: READY
comes 12.75 us after RST_N at every corner and load, and the final error is the function bench's
(-0.25 to -0.55 % where the window is flat).

The two phases look like this in the bench (0.1 mA; volts, with bias good read at its sensing
node and A1's output at CMP, which A1's output switch joins to the gate while CAL is low).

=======================  =====  =====  ==========  =========  =====  =====  =====
Time                     VIN    Gate   Pass HOLD   Bias good  CMP    A2EN   VOUT
=======================  =====  =====  ==========  =========  =====  =====  =====
tt, ramp, 2.5 us         0.45   0.37   0.26        0.00       0.22   0.18   0.004
tt, ramp, 5 us           0.90   0.90   0.90        0.00       0.64   0.00   0.003
tt, ramp, 7 us           1.26   1.25   1.26        1.16       1.25   0.00   0.003
tt, ramp end, 10 us      1.80   1.79   1.80        1.66       1.79   0.00   0.002
ss, released, 21.4 us    1.62   1.62   0.93        0.75       1.62   1.62   0.000
ss, 0.5 us later         1.62   1.17   0.00        1.30       1.17   1.62   0.000
ss, 1.0 us later         1.62   0.79   0.00        1.24       0.68   1.62   0.756
ss, peak, 22.7 us        1.62   0.65   0.00        1.26       0.60   1.62   1.595
ss, READY, 24.75 us      1.62   0.76   0.00        1.24       1.01   1.62   1.117
=======================  =====  =====  ==========  =========  =====  =====  =====

At 2.5 us the kit gates on VIN cannot yet drive full levels, but at 0.45 V the pass device does not
conduct either. From 7 us bias good is up and HOLD alone keeps the gate.

The hold through the ramp rests on two things that need no clock edge and no flop. While RST_N is
low the logic's decode sets HOLD high and every other control low, whatever state the flops came
up in. Bias good holds the gate as well until A1 is biased, and its inverter follows VIN while the
bias is off, so the gate's pull-up is driven even before the logic works. The logic in the bench
is ideal and reads its inputs at a fixed 0.9 V, so EN tied to VIN reads low until VIN reaches
0.9 V, while real logic on VIN would read it high as soon as it works. With ``aon=1`` the bench
drives EN from an always-on 1.8 V rail instead, so the analog blocks are enabled from the start
of the ramp. VOUT's peak under the hold then moves by 1 mV or less at the three corners with no
load. The logic's power-up testbench covers the flops' random states and finds the search run
every time.

The highest peak under the hold is at ff_105C_1v98 with no load, where the pass device leaks
about 10 uA with its gate at VIN and only the divider's 60 kOhm takes it: 0.585 V with the 10 us
ramp and 0.749 V with a 100 us ramp, as VOUT approaches the level where the leakage and the
divider balance. A 1 us ramp at ss_n40C_1v62, where the gate's pull-up is weakest against the
gate's capacitance, gives 4.5 mV.

A1's search bias
----------------

On the extracted core the function bench at tt_27C_1v80 reads -0.38 % at 0.1 mA and code 12,
against -0.11 % and code 14 on the schematic. Simulating one drawn block at a time gave -0.30 %
(A1, code 13), -0.21 % (A2, code 14) and -0.31 % (filter and DAC, code 13). The comparator reads
a small positive residual as zero (see the crossings entry below), so the search settles low, and
any wiring that slows ITP widens that bias. The fix is open with the comparator's.

A fifth soft-enable cycle gave -0.17 % at 0.1 mA but -0.65 % at 10 mA at ss_n40C_1v62, -0.50 % at
ff_105C_1v98 and 4.24 us for the 0.1 mA wake at tt_27C_1v80, so the soft enable stays at four.

Loop at ss_n40C_1v62 and 10 mA: the nulling switch as a resistor
--------------------------------------------------------------------

The loop bench read 6.0 degrees at ss_n40C_1v62 and 10 mA with the extracted A1, and -8.1 degrees
on the schematic, crossing at 20 MHz, while tt and ff kept 90 degrees or more there. Splitting the
paths showed A2 contributing nothing at that load (``a2on=0`` gave the same curve), so the
crossover came from A1's flat path beyond its zero, gm1 Rz times the pass stage. Rz was the Miller
switch itself (nfet w=1 l=1 with its gate at VIN). Its operating point gave 13.3 kOhm at tt but
114 kOhm at ss_n40C_1v62, where ITP sits at 0.78 V and the switch has 0.84 V of gate drive against a
cold threshold. The flat path then stood 17 dB above unity up to 5 MHz and crossed above the output
pole.

Rz is now a poly resistor in series with a wide switch (w=4 l=0.15). With 10.4 kOhm the
schematic loop gave 57.6 degrees at ss and 10 mA, 52.7 degrees at ff and 1 mA and every other
point of the three corners 64 degrees or more. With 8, 12.5 and 16 kOhm the ss 10 mA margin was 61,
54 and 48 degrees and the load step moved by about 1 mV, so Rz only sets the margin.

The extracted core lost more. With A1 drawn the ss 10 mA margin fell to 47.9 degrees (10.4 kOhm),
and with A2 drawn as well the ff 1 mA margin fell to 44.7 degrees with 7.9 kOhm. At ff and 1 mA the
crossover is A2's flat path over the output capacitor, k gm_p / (2 pi Co), while at ss and 10 mA it
is A1's flat path above the output pole, so Co moves the two points in opposite directions and Rz
only the second. On the extracted core:

=========================  ================  ==================  ===================
Rz, Co                     ff 1 mA (deg)     ss 10 mA (deg)      tt no load (deg)
=========================  ================  ==================  ===================
7.9 kOhm, 200 pF           44.7              47.0                43.4
7.9 kOhm, 254 pF           49.8              43.3                39.4
6.0 kOhm, 254 pF           50.6              45.2                38.4
3.9 kOhm, 227 pF           49.1              48.7                39.2
3.9 kOhm, 236 pF           49.9              48.1                38.6
=========================  ================  ==================  ===================

With 3.9 kOhm and 236 pF the whole sweep gave at least 48.1 degrees at 0.1 to 10 mA. The cascoded
A2 sink (below) then moved ff 1 mA to 53.7 degrees and ss 10 mA to 45.7 degrees, and the final
choice was made again with it:

=========================  ================  ==================  ===================
Rz, Co (cascoded sink)     ff 1 mA (deg)     ss 10 mA (deg)      ss no load (deg)
=========================  ================  ==================  ===================
3.9 kOhm, 236 pF           53.7              45.7                33.9
3.0 kOhm, 236 pF           54.1              46.7                34.0
3.0 kOhm, 200 pF           50.9              49.2                31.3
3.0 kOhm, 218 pF           52.6              47.8                32.7
=========================  ================  ==================  ===================

That choice held until the pass replica was made smaller for the 10 mA error (see Load error at
10 mA). With the replica at w=3 the gate is loaded less at 10 mA, A1's flat path no longer crosses
above the output pole at ss (90 degrees there), and ff 1 mA becomes the worst point. Rz went back
to 3.9 kOhm (res_high_po w=0.35 l=3) and Co to 236 pF (130 units), which gave 49.3 degrees at ff
1 mA, 32.4 degrees with no external load at ss and 11.0 dB of gain margin at ff 10 mA (loop,
extracted core).

The overshoot, 77 mV at tt on the schematic, did not move with Rz. It is set by the falling
ramp's error at its end, about dI/dt / (gm_p K_i), where gm_p is smallest. Cc of 3.5, 3 and 2.5 pF
gave 72, 66 and 60 mV of overshoot at tt (73, 67 and 60 mV at ss) and left the margins at ss 10 mA
and ff 1 mA within 1 degree. Cc is now 2.5 pF. The margin with no external load fell from 50 to
40 degrees at tt and stays at 39 degrees at ss (schematic). With the final Rz and Co on the
extracted A1, A2, filter and DAC the load step reads 54, 65 and 36 mV of undershoot and 65, 71 and
48 mV of overshoot at tt, ss and ff. The capacitor's bottom plate was moved from the
Rz side (mc) to CMP, since the drawn plate puts 0.24 pF on whichever node it sits.

A second operating point with VOUT at VIN
-----------------------------------------

With the extracted A2 the loadstep bench at ff_105C_1v98 started from VOUT = 1.96 V and the gate
at 1.26 V. A DC sweep of A2's common input (VP = VN, gate held at 0.8 V, ff_105C_1v98, extracted,
1.05 uA bias) gives a sink current of 0.8 uA at 1.2 V, 4.4 uA at 1.5 V, 38 uA at 1.7 V and 136 uA
at 1.9 V. Above about 1.3 V the input followers leave their range, each input device runs at its
limiter's current, and the uncascoded nmos output units take more of it than the cascoded pmos
units. Once VOUT is above about 1.55 V, A2 sinks more than A1's I6 can source, so the gate stays low
and VOUT stays at VIN. The benches that start from an operating point (loadstep, psrr, noise and
loop) now set a nodeset at 1.2 V.

The nmos output units now have cascodes on cn, like the pmos units. The same sweep on the schematic
then gives at most 1.2 uA of sink from 1.0 to 1.9 V, and the output current at 1.2 V falls from
0.82 to 0.02 uA. On the extracted core the loadstep bench reads the same figures within 2 mV.

Block benches at the crossings
------------------------------

The specification's ranges allow four corners besides the three locked ones. They are kept in
``crossings/birate-ldo-crossings.toml``, outside the sign-off, and each block's shortest bench was
run once at each of them with no mismatch (``--samples 0``).

=====================  =======  ======  =====  ==========
Corner                 Process  VIN     Temp   Passives
=====================  =======  ======  =====  ==========
ss_n40C_1v98           ss       1.98 V  -40 C  high
ff_105C_1v62           ff       1.62 V  105 C  low
ss_n40C_1v62_rlow      ss       1.62 V  -40 C  low
ff_105C_1v98_rhigh     ff       1.98 V  105 C  high
=====================  =======  ======  =====  ==========

A1 (``a1_tail``, ``a1_headroom``, ``a1_cmp``), the filter and the DAC ran on their extracted
netlists, the rest on schematics. The runs were made while the loop work changed A1 (Miller
capacitor, nulling resistor) and A2 (sink cascodes). A1's runs were repeated on the redrawn A1;
A2's runs may predate its cascodes, and ldo_a2 is now in the configuration as a drawn cell. ``a1_cmp`` was also run on the schematic, and ``start`` ran on
the schematic at 10 mA.

Results
~~~~~~~

The columns follow the order of the corner table. A figure with no limit is judged by whether the
block works.

==============================  =====================================  ==============  ======
Figure                          ss_98 / ff_62 / ss_62_rlow / ff_98_rh  Limit           Result
==============================  =====================================  ==============  ======
bias.t_start_us                 0.030 / 0.076 / 0.123 / 0.024          1 max           pass
bias.ib_ua                      7.52 / 10.29 / 7.08 / 9.02             works           pass
a1_tail.tail_margin_mv          582 / 624 / 222 / 984                  0 min           pass
a1_headroom.tail_margin_mv      582 / 624 / 222 / 984                  0 min           pass
a1_headroom.sink_ratio          4.97 / 3.28 / 4.98 / 3.27              about 3         works
a1_cmp.cmp_ok                   0 / 0 / 0 / 0 (schematic)              1               fail
dac_step.step_lsb               0.9998 / 0.9999 / 0.9970 / 0.9998 min   0.5 to 1.5      pass
filter_tau.tau_us               20.1 / 13.7 / 12.0 / 23.0              10 min          pass
latch.latch_ok                  1 / 1 / 1 / 1                          works           pass
latch.t_decide_ns               0.10 / 0.13 / 0.17 / 0.09              works           pass
a2_dc.gm_us                     266 / 278 / 245 / 257                  works           pass
a2_dc.i_peak_pos_ua (50 mV)     13.4 / 13.0 / 12.4 / 12.0              works           pass
a2_dc.i_pos500_ua               91.9 / 79.3 / 63.3 / 97.0              60 min          pass
a2_dc.i_neg500_ua               516 / 215 / 267 / 469                  60 min          pass
a2_dc.gm80_ratio_neg            1.33 / 1.17 / 1.33 / 1.21              2 max           pass
a2_dc.i_offset_ua (gate 0.8 V)  -0.63 / -0.86 / -0.58 / -0.82          I6/3, 2.6 max   pass
a2_dc.rout_min_kohm             516 / 88 / 205 / 219                   works           see A2
a2_ac.gm_lf_us                  265 / 275 / 244 / 255                  works           pass
a2_ac.lag_20m_deg               9.4 / 14.5 / 10.1 / 15.4               works           pass
pass_dc.sat_margin_mv (10 mA)   592 / 169 / 227 / 526                  50 min          pass
pass_dc.vgate_v (10 mA)         0.858 / 0.869 / 0.465 / 1.294          works           pass
start.t_cold_us (10 mA)         10.8 / 10.4 / 10.1 / 10.9              20 max          pass
start.t_wake_us (10 mA)         2.37 / 1.67 / 1.30 / 2.63              2 max           fail
start.peak_mv (10 mA)           6.4 / 0.6 / 0.1 / 8.8                  none            pass
==============================  =====================================  ==============  ======

The largest DAC step is 1.0004 LSB. ``a1_cmp`` with the extracted A1 at ff_105C_1v62,
ss_n40C_1v62_rlow and ff_105C_1v98_rhigh read every positive residual wrong, even at 1 us after
the trial. At ss_n40C_1v98 the extracted run passed the bench's 30 minutes inside its DC sweeps and
was stopped, so the configuration now gives that bench 60 minutes.

A1 comparator too slow for a positive residual
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At every crossing ``a1_cmp`` reads a positive residual of 0.05, 0.1 and 0.25 LSB as a zero at the
strobe 0.5 us after the trial, which is the read that the search logic uses. On the schematic,
0.25 LSB is read right 1 us after the trial. The runs at the three locked corners show the
same pattern, so this is not special to the crossings. Negative residuals are always read right,
because a zero is what the comparator gives by default.

The cause is the equaliser. EQ shorts ITP to ITN, but M6 (lvt w=16 l=1 at the 8 uA of I6) trips
with ITP below ITN. The operating point at code 15 and the trip gives ITN - ITP of 5.5 mV at
ff_105C_1v62, 7.2 mV at ff_105C_1v98_rhigh, 7.6 mV at ss_n40C_1v62_rlow and 9.4 mV at
ss_n40C_1v98 (8.3 mV at tt_27C_1v80). After EQ falls, the residual alone must pull ITP across
this gap. At ff_105C_1v62 a 0.25 LSB residual is about 10 nA against about 0.43 pF on ITP, and ITP
falls at 24 mV/us. It reaches the trip about 0.23 us after EQ falls, and CMP is still at 1.11 V
against the latch's 1.18 V when the strobe rises 0.25 us after EQ. The gap is CMP's swing from its
EQ level (0.66 V) to the latch threshold, divided by M6's gain of about 95.

M6's width does not close the gap at every corner. With w=12 the gap is -3.8 mV at ss_n40C_1v98 and
-11.7 mV at ff_105C_1v62, so the negative side would then fail at ff. The spread over the corners
(4 mV at w=16, 8 mV at w=12) is wider than the 3.7 mV window that reads 0.25 LSB in time. A later
read (a second settle cycle in the logic) would cost 2.5 us of cold start. It is enough on the
schematic but not on the extracted A1, whose wiring on ITP leaves 0.25 LSB wrong at 1 us at
ff_105C_1v62, ss_n40C_1v62_rlow and ff_105C_1v98_rhigh. The fix is open. It has to bring ITP to
M6's own trip level during EQ, or keep CMP near the latch threshold there, rather than resize M6.
The search now reads 0.75 us after EQ falls, and M6 is diode-connected during EQ in calibration
(see "Search ending below the regulated null" below, which also shows why the diode alone does not
move the trip).

Warm wake slow with high passives
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start bench at 10 mA (schematic) reads a warm wake of 2.37 us at ss_n40C_1v98 and 2.63 us at
ff_105C_1v98_rhigh, over the 2 us limit. With low passives it is 1.30 us at ss_n40C_1v62_rlow and
1.67 us at ff_105C_1v62. The wake follows the soft start's two RC sections of res_high_po and
cap_mim, whose product moves with the passives' corner and not with the transistors'. The
warm_wake row is already pending at the locked corners, and ``ss_n40C_1v62`` (high passives) read
2.41 us before the two-section ramp went in. A ramp sized at high passives for the 2 us budget
should hold both, since with low passives the same ramp is shorter (not run). Cold start is
10.1 to 10.9 us at every crossing.

The earlier one-section ramp (tau 0.25 us) gave the opposite problem: 289 mV of cold-start
overshoot at ss_n40C_1v62_rlow and 187 mV at ss_n40C_1v98. The two-section ramp holds it below
9 mV at every crossing.

A2 offset current at the top of the gate range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ff_105C_1v62 the pass gate sits at 1.305 V at 0.1 mA (``pass_dc``), only 0.32 V below VIN. A2's
output current at zero input, from the a2_dc scan of the gate, is -2.3 uA at 1.2 V and -2.9 uA at
1.28 V, against I6/3 = 2.65 uA (I6 = 7.94 uA at this corner). Its output resistance there falls to
88 kOhm. This is the output cascode leaving saturation, which the design notes already describe
at the top of the tt range, here met at light load because VIN is 1.62 V while the devices are fast
and hot. At the other crossings the scan stays above 205 kOhm. The fix is open, as in the design
notes.

Extracted A1 out of step with its schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While A1's schematic had the 2.5 pF Miller capacitor and the nulling resistor but the GDS still had
the 4 pF plate and no resistor, ``signoff sim`` simulated Magic's netlist with Magic's own node
names and no LVS match. ``a1_tail`` and ``a1_headroom`` then failed on ``v(xdut.tail)`` with
"no assignment found", and ``a1_cmp`` would have run on the old circuit. Those runs were discarded
and repeated once the GDS was redrawn.

The model and the trim search
-----------------------------

Load step in the model
~~~~~~~~~~~~~~~~~~~~~~

The model's load step (``model/step.py``) integrates VOUT, the gate, ITP, the Miller capacitor's
charge, VFILT and A2's output current, with every parameter taken by the ``model`` command bench
from block runs at the same corner. The first cut read A2's transfer with the gate held at 0.8 V,
used one output conductance and took A1's Miller capacitor as gm1 / (2 pi f_ugf). Against the
transistor load step of the same run it gave 5.7 % at tt_27C_1v80, 11.1 % at ss_n40C_1v62 and
41.2 % at ff_105C_1v98 (model 44.4 mV against 31.5 mV).

The waveforms at ff_105C_1v98 showed the model's gate within 2 to 5 mV of the transistors' all
through the edge, so the error sat in the output node and in the gate's drive. Two things were
wrong there. At 105 C the pass device's output resistance falls from 22 kOhm at 0.5 mA to 92 Ohm
at 10 mA, and the gate sits at 1.6 V, where A2's transfer differs from the one at 0.8 V. The model
now reads gds against the pass current from ``pass_dc`` at eight loads and A2's transfer on a grid
of gate voltages from 0.3 V to VIN - 0.2 V, and it probes the Miller capacitor itself (2.24 pF at
ff_105C_1v98, where the unity-gain figure had implied 2.77 pF). That gave 7.2, 21.7 and 20.0 %.

The third attempt replaced the EKV fit of M6 with A1's measured output stage: ITP and the gate are
forced, and the net current into the gate is swept with the sink limiter at its no-load and 10 mA
currents. This shows M6's degeneration by the limiter (about 100 uS where M6 alone has 155 uS at
tt_27C_1v80). The result is 8.2 % (model 42.3 against 46.0 mV), 23.0 % (43.7 against 56.7 mV) and
19.7 % (37.7 against 31.5 mV). The transistors' undershoot follows 1 / gm_A2 over the corners
(gm_A2 = 182, 232 and 302 uS), while the model's moves less, so the model still gives A1's
integrator more weight at the cold corner than the transistors do. ITP in the transistor run at
ss_n40C_1v62 dips 15 mV in the first 0.1 us of the edge and rises half as fast as the model's. A
delay at A1's input (the divider's 15 kOhm against the input pair's gates) is the next suspect;
it is not in the model. The row stays pending with 23.0 %.

The noise estimate of the model is 28.6 uV at tt_27C_1v80 against 28.5 uV from the noise bench.

HALF on the wrong side of the trim DAC
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Writing the search into the model showed why the search settles low. During calibration HALF
adds one Iu on ITP, so the trial of code c compares the offset with (2c - 30) Iu, and the search
keeps a bit while Q reads 1. It therefore ends on the largest code whose trial is still below the
offset, and in normal operation (HALF off, (2c - 31) Iu) the residual lies between +0.5 and
+1.5 LSB. At zero offset the search ends on code 14, as the whole-IP runs show. The unit belongs on
ITN, where the trial is (2c - 32) Iu and the residual is centred within half an LSB.

With the unit moved to ITN (schematic, layout and the benches that take code 15 with HALF as the
DAC's zero), the function bench on the extracted core reads 0.330 % at ff_105C_1v98 (was 0.555 %)
with code 14. At tt_27C_1v80, however, the 0.1 mA figure becomes +2.08 %: PRESET falls with VOUT
23 mV higher, and the overshoot of the light-load soft enable is still decaying at about 2 mV/us
in the bench's window at 22 to 24 us. A run of the same circuit with the window at 72 to 74 us
reads -0.22 % (tt_27C_1v80) and -0.12 % (ff_105C_1v98) at 0.1 mA. The move waits for the
light-load soft enable, since it would make the typical function row fail. The model follows the
DAC as drawn (``half_side = 1`` in ``model/trim.py``), and the test that expects the residual
within half an LSB stays as an expected failure.

The unit is now on ITN, together with the longer search bit of the entry on the search ending
below the regulated null, and the model and its test follow it (``half_side = -1``).

Light-load soft enable
----------------------

A1 wound up against A2's push
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The waveforms of the start bench at tt_27C_1v80 and 0.1 mA, run to 90 us, showed why the wake
took so long. VFILT followed VOUT through the preset's 10 kOhm with a lag of about 60 ns, so on a
ramp of about 1.2 V/us A2 saw some 80 mV and pushed the gate up with about 20 uA. M6 then had to
sink I6 (8 uA), A2's push and the gate's charging current, which is more than its 30 uA limit.
Once M6 sat in its limit, ITP was free and rose to 1.0 V. At the end of the ramp it had to come
back to M6's trip through the Miller capacitor before the gate could rise, and VOUT overshot to
1.45 V. A slow ring of about 1 MHz followed while PRESET was on, since with VFILT tied to VOUT
through 60 ns A2's path is cut to a third at that frequency and A1 alone has little margin at
light load. PRESET then fell with VOUT 40 to 50 mV above VFILT's final value, and A2 held VOUT on
VFILT as it relaxed (1.244 V at 30 us, 1.195 V at 60 us). Against the settled value the wake took
24 us, not the 8.7 us that the bench printed from its unsettled last microsecond.

Two changes fixed it.

* M6's sink limit follows ITRK (30 times its current), so eight more units of A1's bias (8 uA)
  are switched into ITRK while PRESET is on and CAL is off. The limit rises from about 30 to
  about 270 uA at typical, above A2's largest push (60 to 100 uA at 500 mV), so M6 stays out of
  its limit, ITP stays within about 0.3 V of its trip and the Miller loop keeps control of the
  gate. The boost sits in ``ldo_core`` beside the bias-good devices, because A1 is drawn and its
  ITRK pin is already on the core's wiring.
* The preset resistor went from 10 to 40 kOhm (``res_high_po`` 0.35 by 44 um). With 6 pF the lag
  is about 0.25 us, so A2's high-pass gain at 1 MHz is about 0.8 instead of 0.35, and A2 keeps
  its zero through the soft enable. The ring is gone.

The runs behind the choice, at tt_27C_1v80 and 0.1 mA, wake against the settled value:

==============================================  ==========  =========  =====Change                                          Wake (us)   Peak (mV)  Final (V)
==============================================  ==========  =========  ============
As built (10 kOhm, no boost)                    24          189        still moving
Boost of 4 units, 10 kOhm                       4.95        84         1.1918
Boost of 4 units, 20 kOhm                       3.95        59         1.1918
Boost of 4 units, 40 kOhm                       2.40        45         1.1918
Boost of 4 units, 80 kOhm                       2.48        40         1.1918
Boost of 8 units, 40 kOhm                       1.98        35         1.1918
==============================================  ==========  =========  ============

In these runs the boost was also on during calibration. It moved M6's trip, the search ended on
code 8 instead of 12, and VOUT settled at 1.1918 V (-0.68 %). The boost is now gated off by CAL,
and the function bench at tt_27C_1v80 reads code 12 again (-0.32 % at 0.1 mA, -0.49 % at 10 mA).

The bench now takes its final value from the mean of the last 5 us, at least 30 us after the wake,
and prints no settling figure when that window moves by more than 1 mV. The function bench holds
its two windows (19 to 24 us and 29 to 34 us) to the same 1 mV.

Soft enable ringing at ss and 10 mA (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_n40C_1v62 and 10 mA the soft enable now rings at about 20 MHz for 0.4 us, and the cold
start peaks 180 mV above the final value (start, extracted core). Bias good comes 0.82 us after EN,
and the gate then needs 0.7 us to reach the cold pass device's threshold, while the soft-start ramp
runs on to 0.45 V. VOUT then catches up in about 0.3 us, VFILT lags it by up to 1 V through the
preset's 40 kOhm, and A2 pushes the gate at its largest current while M6 sinks well above its
normal limit. The ring comes at the end of that catch-up. The preset resistor decides between
this ring and the light-load wake (ss, 10 mA, and tt or ss, 0.1 mA, eight boost units, wake
against the settled value):

================  ===================  ====================  ====================
Preset resistor   ss 10 mA peak (mV)   tt 0.1 mA wake (us)   ss 0.1 mA wake (us)
================  ===================  ====================  ====================
20 kOhm           15                   3.40                  4.45
30 kOhm           105                  2.42                  not run
40 kOhm           180                  1.98                  3.15
================  ===================  ====================  ====================

40 kOhm stays, because the light-load wake is what the plan's finding asks for and the ring is
over before the 2 us mark. The cause common to both is the ramp running ahead while the gate
crosses the dead zone, so the next change is a detector that holds the ramp until the pass device
conducts.

A sharp release of the boost at PRESET's fall stepped M6's limiter and dipped VOUT by 14 mV
(1.15 %) at 10 mA, which made the 10 mA wake read 4.8 us at tt. The boost switch's gate now
follows through 160 kOhm and 1.25 pF, and the dip is 8.7 mV.

Search ending below the regulated null
--------------------------------------

The ``trim_check`` bench compares the code that the search finds with the code that the regulated
loop needs. It holds one core and the logic, wired as in ``birate_ldo`` but with a kit mux
(``sky130_fd_sc_hd__mux2_1``) on every control, so both figures come from the same core and the
same mismatch draw. The logic runs a cold start at 0.1 mA and the code is read twice after CAL has
fallen. The mux then hands the controls to the bench, which holds the regulated state of
``tb_ready``, and operating points from the searched code onward, one code at a time, find the
two codes on either side of 1.2 V. VOUT and VFILT have a nodeset at 1.2 V, and every VOUT must lie
within 10 % of it. A first version bisected over the whole range and, in two of 8 samples at
ff_105C_1v98, met the state with VOUT at VIN (D1 of the review) at a far code, so it printed no
figure there. The null is interpolated between the two codes, and ``search_error_lsb`` is the
searched code less the null. One code moves VOUT by about 1.1 mV (0.09 %).

On the extracted core with no mismatch the search ended 3.1 to 4.7 LSB below the null:

===========================================================  ===========  ============  ============
Circuit                                                      tt_27C_1v80  ss_n40C_1v62  ff_105C_1v98
===========================================================  ===========  ============  ============
As found: HALF on ITP, ITP shorted to ITN, two cycles a bit  12 / 15.52   11 / 15.73    12 / 15.08
HALF on ITN, M6 diode-connected, two cycles a bit            14 / 15.52   not run       14 / 15.08
The same with three cycles a bit                             15 / 15.52   15 / 15.73    15 / 15.08
===========================================================  ===========  ============  ============

The entries are the searched code and the null. The errors are -3.52, -4.73 and -3.08 LSB as
found, -1.52 and -1.08 LSB with the first two cures, and -0.52, -0.73 and -0.08 LSB with all three.

A waveform of the search as found (tt_27C_1v80) shows where the codes went. The trials of codes 14
and 13 carry residuals of +1 and +2 LSB and were both read as zero. At their strobes ITP stood
10.7 and 16.6 mV below ITN, but CMP had reached only 0.62 and 0.82 V against the latch's threshold
of 1.29 V. Three terms add up:

- HALF on ITP puts each trial half an LSB high, one code on average (previous entry).
- The comparator trips where CMP reaches the latch threshold, not where M6 balances I6. From a
  rest near 0.53 V, CMP needs (1.29 - 0.53) V / 98 = 7.8 mV of ITP, and the DC trip at tt lies
  8.3 mV below the equalised ITP (schematic).
- ITP is slow. One LSB is 2 Iu = 42 nA into ITP, and the first stage settles toward 37 mV an LSB
  (its 37 dB times the 0.53 mV LSB). The waveform's 42 mV/us for 1 LSB gives about 1 pF on ITP,
  twice the earlier estimate (M6's gate-drain capacitance times its gain is the likely rest, not
  separated), so the time constant is near 0.9 us.

ITP therefore moves r x 37 mV x (1 - exp(-t / 0.9 us)) after EQ falls. At the old read, t = 0.25 us,
that is 9.1 mV an LSB, so a residual needs about 1 LSB to pass the trip and more for CMP to swing.
At t = 0.75 us it is 21 mV an LSB, and 0.4 LSB passes the trip. The search now takes three clock
cycles a bit (``BIT_CYCLES`` in ``ldo_ctrl``): the trial with EQ in its first half, a cycle to
settle, and STROBE. The cold start's READY moves from cycle 26 to cycle 31, 2.5 us later.

The function bench now ends on code 15 at every corner and reads 0.247 % at ss_n40C_1v62 and
0.221 % at ff_105C_1v98 (were 0.464 and 0.555 %). At tt_27C_1v80 it reads +0.798 % at 0.1 mA,
because VOUT is still falling from the light-load soft enable in the window at 22 to 24 us (1.2223 V
at 17 us, 1.2096 V in the window). A copy of the deck with the 10 mA ramp moved to 64 us reads
1.1997 V at 38 to 40 us and 1.1995 V (-0.04 %) at 62 to 64 us, so the trim is right and the figure
waits for the soft enable, as HALF's move did before.

The diode connection of M6 that the plan named as the first cure does not move the trip. A DC run
of A1 and the DAC at tt (schematic, code 15, HALF high) put the diode level at 0.5273 V with ITN
at 0.5280 V, while CMP reaches the latch threshold at ITP = 0.5195 V. The diode ties CMP to VGS6,
which is no nearer the latch threshold than CMP's rest with ITP on ITN, and on the schematic at tt
the search found 15 against a null of 15.6 with and without it. It is kept, since the distance to
the trip then depends on M6 alone and no longer on M6's match to the mirror. It closes only while
CAL and EQ are both high, and the core drives A1's EQ with EQ or (not bias good and not CAL), so
the hold before bias good at a wake still shorts ITP to ITN and never diode-connects M6. The cure
that would remove the 8.3 mV is to hold CMP at the latch threshold during EQ, for example with a
follower from CMP to ITP, and is not built.

With mismatch the search still ends low. Eight fixed-seed samples at ss_n40C_1v62 give errors of
-1.71, -1.24, -0.80, -1.12, -0.73, -1.24, -0.93 and -2.32 LSB, while 8 samples at tt_27C_1v80
give -0.04 to -1.54 LSB (two beyond 1 LSB) and 8 at ff_105C_1v98 stay within -0.19 to -0.69 LSB.
``a1_cmp`` on the extracted A1 still reads a residual of 0.25 LSB as zero 0.75 us after EQ at all
three corners. Every error lies below the null, which points to the same 8 mV climb of CMP rather
than to the DAC.
The ``search_error`` row holds at the three corners and ``search_error_mismatch`` stands in the
pending list with these figures. A fourth cycle a bit would cost another 2.5 us of cold start,
against the 20 us limit with READY now near 16 us. The next step is the follower above, or a
cascode under CMP that a switch bypasses outside calibration, which would divide the 8.3 mV by the
cascode's gain (an estimate, not simulated). Either changes A1 and goes to review first.

The birate-ldo specification, in its start-up calibration requirement, gives the search one bit
per two clock cycles, so ``BIT_CYCLES`` is back at two and the third cycle stays a parameter of
the RTL, not the product. With the light-load soft enable fixed and HALF on ITN, ``trim_check``
at two cycles a bit (extracted, no mismatch) finds codes 14, 12 and 14 against nulls of 15.52,
15.73 and 15.08, errors of -1.52, -3.73 and -1.07 LSB at tt, ss and ff, and VOUT at 0.1 mA of
1.1983, 1.1967 and 1.1986 V. The ``search_error`` rows stand in the pending list until the
comparator reads a small residual in one cycle.

With the search at three cycles a bit and the slow-error detector in, the wake at tt_27C_1v80 and
0.1 mA reads 2.02 us (start, extracted core). Twelve boost units gave 2.05 us, and a bias-good
detector of two mirror units, which trips at about a third of A1's bias, gave 1.96 us. Neither
went in, since the second would start the ramp before A1 can follow it at ss and -40 C (finding
W2), and the wake stays listed with the slow corner's.

Slow-error detector
-------------------

A2 holds VOUT wherever VFILT sits once VFILT - VOUT passes I6 / gm_A2, so a slow error that VFILT
has followed (a high VOUT after the soft enable, or VOUT and VFILT both near VIN) is never handed
back to A1. ``ldo_watch`` overrides A2 on time rather than on amplitude. Once VOUT has stayed outside
2 % for about 2 us it presets VFILT to VOUT and disables A2, so A1 alone brings VOUT back, and it
lets go as soon as VOUT is inside 1 %. A 1 us load step leaves the 2 % band for well under 2 us and
never trips it.

The detector reads four taps cut into the divider next to VFB. A tap R above VFB meets VREF when
VOUT = 1.2 V (1 - 2R / 60 kOhm), so 300 Ohm marks 1 % and 600 Ohm marks 2 %. At about 82 Ohm/um for
the w = 4 res_high_po, plus about 95 Ohm of ends, that is 2.5 um for each of the two short pieces
on either side of VFB (3.67 um first put the limits at 1.3 and 2.6 %). Both legs are cut the same
way, so the ends cancel in VFB. An operating point at tt_27C_1v80 puts the limits at -2.01, -1.02,
+1.02 and +2.02 %. Each tap goes to a
two-stage comparator with an lvt pfet pair (w = 8, l = 4, offset sigma near 0.9 mV against the 6 mV
that 1 % puts on a tap) and a starved second stage, so a comparator near its trip point never draws
more than its tail. The tails mirror A1's bias diode. The 2 % pair runs at 100 nA each and the 1 %
pair at 300 nA, because the release must follow VOUT through the band at 0.4 V/us. The set delay is
0.96 MOhm (four 258 um res_high_po segments) into 3 pF (two 27.2 um cap_mim_m3_1), tau = 2.9 us,
and the kit buffer trips at half of VIN, 0.69 tau = 2.0 us after VOUT leaves 2 %. An nfet empties
the capacitor whenever VOUT is inside 2 % or inside 1 %, so a train of steps never adds up to a
trip. A kit NOR latch holds the override. HOLD (which includes the core's not-bias-good), CAL and
PRESET keep it reset, so it never acts in power-down, during calibration or in the soft enable.

The detector draws 0.78 uA at tt_27C_1v80 (operating point of the regulated core with no load).
In the loadstep bench at ss_n40C_1v62, where VOUT falls 57 mV, the low 2 % comparator never
reports outside and the delay node stays below 0.1 mV, because the step leaves the band for less
than 1 us and the 100 nA stage is slower than that.

The ``recover`` bench starts VOUT and VFILT off target by ``.ic`` in the regulated state (code 16,
as the loadstep bench), with the detector's delay and latch started empty. The operating point
with VOUT held would otherwise charge the delay, and the override would start at once. It runs
40 us and prints the time until VOUT stays within 1 % of the mean of the last 5 us, but only if
that window spans 1 mV or less and lies within 2 % of 1.2 V, so the state at VIN cannot pass.

Results of ``recover`` on the extracted A1, A2, filter and DAC, in us (a dash is a run that never
came back, so no figure):

===============  =======  ===========================  ===========================
Corner           Load     Before (0.6, 1.4, 1.6, top)  With ldo_watch
===============  =======  ===========================  ===========================
tt_27C_1v80      none     -, -, -, -                   7.52, 5.34, 7.30, 8.96
tt_27C_1v80      0.1 mA   -, -, -, -                   6.82, 3.10, 3.54, 3.80
ss_n40C_1v62     none     -, -, -, -                   8.63, 7.93, 10.28, 10.28
ss_n40C_1v62     0.1 mA   -, -, -, -                   7.36, 3.86, 4.54, 4.54
ff_105C_1v98     none     11.6, -, -, -                7.50, 4.66, 7.21, 9.19
ff_105C_1v98     0.1 mA   26.5, -, -, -                6.08, 2.45, 2.81, 3.26
===============  =======  ===========================  ===========================

The top start is VIN - 20 mV, which is 1.60 V at ss_n40C_1v62, the same as the 1.6 V start. Before
the detector, the runs that did not come back were still drifting at 7 to 220 mV over the last
5 us, except at ff_105C_1v98, where VOUT sat at VIN (1.977 V with no load, 1.962 V at 0.1 mA).

Comparator pair off at ss and -40 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first detector used regular pfets in its input pairs. At ss_n40C_1v62 their threshold is near
1 V, so with 0.6 V on the gates and 1.62 V on the tail they barely conducted, the tails sat 3 mV
below VIN and no comparator moved while VOUT swept through the window. The pairs are now lvt with
the body on the tail, as in A1.

Preset held until VOUT has settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan releases the override only inside 0.5 %. With VFILT preset A2 has no zero, and at no
load the core then ran a relaxation cycle of 161 mV (tt_27C_1v80) that never stayed inside 0.5 %,
so the override never let go. A release delay of 0.1 us (to skip the fast crossings) left the
same cycle at 0.1 mA with A2 disabled, 764 mV. The release is now the first entry into the 1 %
band, with no delay. VFILT is then at most 1 % plus the preset's lag off, and A2's pull from
12 mV (about 4 uA at tt) stays below I6, so A1 keeps the last word while VFILT relaxes.

VOUT at VIN with VFILT preset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Presetting VFILT alone did not free the state at VIN at ff_105C_1v98. With both inputs near
1.98 V, A2 sinks 18.3 uA from the gate, and A1's I6 sources only 12 uA, so the gate stayed at
1.45 V and VOUT at 1.977 V with the override on. The override now also takes A2's enable low (a
kit and2b gate in ldo_core), and A1 alone pulls the gate to VIN.

Comparator tails above their W/L
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Tails of w = 1, l = 4 were meant to carry an eighth of A1's 1 uA unit (w = 8, l = 4) but carried
300 nA each, and the detector drew 1.19 uA. The 2 % pair now has l = 12 (95 nA). With every tail at
l = 12 the release came about 0.1 V late at ss_n40C_1v62 (VFILT left at 1.08 V) and the 0.1 mA
recovery took 12.6 to 16.8 us there, so the 1 % pair stays at l = 4.

Set held over the release
~~~~~~~~~~~~~~~~~~~~~~~~~

The slow 2 % comparators still read outside for a few hundred ns after VOUT had fallen through
the 1 % band, so the latch was reset and set again by the same delay and disabled A2 into the
undershoot that followed (7.8 us at ss_n40C_1v62, 0.1 mA, from 1.6 V). The 1 % band now also
empties the delay, and that case reads 4.57 us.

Recovery from a low VOUT at 0.1 mA (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From 0.6 V at 0.1 mA the core takes 6.86, 7.40 and 6.12 us at tt, ss and ff, against 5 us. The
operating point with VOUT held at 0.6 V leaves the gate near 0.36 V and A1 wound up, so VOUT
overshoots to about 1.8 V within 0.3 us of the release. A2, with VFILT still near 0.65 V, then
drags VOUT back below target, and the detector needs its 2 us before A1 can bring it back through
a second wind-up. The cure is A1's, not the detector's. The soft enable's raised sink limit acts
only while PRESET is on, and an ITP clamp that would stop the wind-up here is not built. The high
starts (1.4, 1.6 V and VIN - 20 mV) meet 5 us at
every corner.

The detector also acts after READY in the start bench, since PRESET's fall lets it run. At
tt_27C_1v80 and 0.1 mA, VOUT is 1.237 V 1 us after READY, and the override brings it to 1.196 V
about 18 us after EN (cold) and 9 us after the wake. The bench then reads 16.7 us for the cold
start and 8.66 us for the wake, both against that settled value. Those runs predate the
light-load soft enable's fix, after which VOUT settles inside 1 % before READY.

Override released onto a lagging VFILT
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the soft enable's preset resistor went to 40 kOhm, the override's preset, which shared that
path, left VFILT about 0.25 us behind VOUT. At 0.1 mA VOUT falls at about 0.4 V/us, so VFILT was
still 0.1 V high when VOUT entered the 1 % band and the override let go, and A2 pulled VOUT back
out of the band. The whole run read 9.2 to 12.3 us from the high starts at tt_27C_1v80 and 11.0 us
at ss_n40C_1v62 (recover, 0.1 mA), against 2.5 to 4.5 us before the change. The override now ties
VFILT to VOUT through an lvt transmission gate of its own in ``ldo_core``, beside the filter, and
the high starts at tt read 3.0 to 3.7 us again (7.7 us from 0.6 V).

Search error and load regulation on the function bench
------------------------------------------------------

The function bench now gives the search error and the load regulation of the same draw as its
accuracy figure, so the 24 mismatch samples of the accuracy row carry them with no second cold
start, and ``trim_check`` is gone. The logic and the core are wired as in ``birate_ldo``, with a
kit mux (``sky130_fd_sc_hd__mux2_1``) on ENBUF, T0 to T4, HOLD, A2EN, SSEN and SSBYP. With SEL low
the logic drives the core through the whole 34 us transient, and ``vout_err_pct`` comes from the
same flat windows as before. The bench then resets the circuit once (the mismatch draw stays),
raises SEL and solves operating points at the searched code at 9.9 and 0.1 mA for
``load_reg_pct``, then one code at a time toward the crossing of 1.2 V for ``null_code`` and
``search_error_lsb``, as ``trim_check`` did. HALF, CAL, EQ, STROBE, PRESET and BLEED go straight
from the logic to the core, because every source takes its time-zero value in an operating point,
so RST_N is low there and the logic's reset decode holds these six low.

The muxes cost transient time, since the IP itself has only a few hundred transistors. Run beside
the old deck, the transient alone took 191 s with muxes and kit buffers on all 16 controls against
114 s, and the device evaluation 127 s against 75 s. The CPU time of whole runs at tt_27C_1v80
(the machine's load varied from 1 to 4, so runs differ by some 20 % on their own):

==============================================================  ==========
Function bench                                                  CPU s
==============================================================  ==========
Old deck, ``birate_ldo`` as one instance, no operating points   113 to 117
16 muxes and kit buffers, a reset before every operating point  208
16 muxes and kit buffers, one reset, the sources altered        243 to 252
16 muxes and kit buffers, no reset                              278
16 muxes, the bench's levels straight from sources, one reset   212
10 muxes, the bench's levels straight from sources, one reset   148
==============================================================  ==========

Without a reset each operating point took several times as long. A reset itself takes under a
second, and with one reset the four operating points at tt take 2 to 6 s each. The last row is
the bench as it stands, and the old deck run beside it took 112.5 s.

Figures at tt_27C_1v80 on the extracted A1, A2, filter and DAC, with the other blocks as
schematics:

=========================  ===================  ===================
Figure                     Function, this deck  Before
=========================  ===================  ===================
vout_err_pct               0.31125 %            0.31125 % (function)
Searched code              14                   14 (trim_check)
VOUT at code 14, 0.1 mA    1.19834 V            1.19834 V
VOUT at code 14, 10 mA     1.19626 V            1.19626 V
null_code                  15.518               15.518
search_error_lsb           -1.518               -1.518
load_reg_pct               -0.1736 %            -0.1736 %
=========================  ===================  ===================

The ``search_error`` row now holds 0.75 LSB either way at the three corners and
``search_error_mismatch`` the same over 8 samples at every corner. The new ``load_regulation``
row holds the accuracy budget's 0.10 % over 8 samples at every corner. Both fail today at tt
(-1.52 LSB and -0.174 %), as the entries on the search and on A1's gain explain.

CPU time of the sign-off
------------------------

A later CI machine may have 2 cores, and CI has two hours, so the whole ``.ci/run`` must stay at
190 core-minutes or less. It now prints its CPU time (user and system, every child that it waited
for) beside its wall time, from bash's ``times`` at its end. The table gives the CPU time of one
run of each bench at tt_27C_1v80 (``/usr/bin/time`` around ``signoff sim ... -j 1``, on the shared
8-core machine at a load of 1 to 4) and its number of runs in a whole CI, with every corner,
``at`` point and sample and the reruns of the planted faults. Before the changes below,
``trim_check`` is taken from its run folders (2.2 to 2.5 min a run), and the recover figures come
from the start at 0.6 V and 0.1 mA.

=======================================  ======  ============  =========  ==========  =======
Bench or step                            Runs    s/run before  s/run now  min before  min now
=======================================  ======  ============  =========  ==========  =======
function                                 27      116           148        52.2        66.6
trim_check                               0 (11)  140           gone       25.7        0
start                                    6 (12)  200           198        40.0        19.8
powerup                                  9       117           105        17.5        15.8
model                                    3       254           254        12.7        12.7
recover                                  24      28.5          21.2       11.4        8.5
wake_step                                3       180           116        9.0         5.8
iq, with 3 fault reruns                  4       132           132        8.8         8.8
loadstep, with 3 fault reruns            6       57            57         5.7         5.7
loop                                     21      11.7          11.7       4.1         4.1
flow                                     1       124           124        2.1         2.1
pd                                       1       113           113        1.9         1.9
a1_offset                                30      2.8           2.8        1.4         1.4
psrr, noise, a1_headroom, a1_trim, bias  15      1 to 8        1 to 8     1.3         1.3
logic, logic_reset with its fault rerun  3       1             1          0.1         0.1
The four small configurations            4       10            10         0.7         0.7
pytest, Icarus, synthesis, builds, pip   1       21            21         0.4         0.4
Whole CI                                                                  195         156
=======================================  ======  ============  =========  ==========  =======

The small configurations were timed once, ``signoff run signoff/ldo_a1.toml`` (DRC 4 s, LVS 1 s,
extraction 1 s, its bench 2 s), and the other three are taken to cost the same. The changes:

- ``start`` carries both leak cases in one run. After the first wake a second power-down follows
  at 35 us, with the bench switch pulling VFILT to 0.25 V, and a second wake at 40 us, which
  ``wake_after_leak`` reads as ``t_wake_leak_us``. The clock stops about 3 us after every READY,
  so the cold start and both wakes end in the same state and settle toward one final value, the
  last 5 us of the run, 31 us after the last wake. At tt and 0.1 mA the run gave t_cold 11.283 us,
  t_wake 2.013 us and 2.034 us after the leak, against 11.283, 2.016 and 2.035 us from the two
  runs before. At 10 mA it gave 10.40, 1.644 and 1.647 us.
- ``powerup`` ends 1.25 us after READY, since its rows read peaks up to READY. Its peaks at tt and
  0.1 mA are unchanged (4.59 mV under the hold, 1.2363 V up to READY).
- ``recover`` stops at the first whole microsecond from 10 us on at which VOUT's last 5 us lie
  inside 1 % and move by 1 mV or less, and otherwise at 40 us. From 0.6 V at tt and 0.1 mA it
  stopped at 13 us and read 7.70 us, as the 40 us run did.
- ``wake_step`` powers down at 15 us, 1.25 us after the cold start's READY, instead of 20 us. The
  undershoot at tt reads 44.87 mV (44.88 mV before).

The estimate of 156 core-minutes leaves about 34 for the rows still to come (``a1_cmp`` at three
corners and A1's first-stage gain at 10 points, about 20 core-minutes together). Note that the
figures come from tt, and the run folders of the last whole run put its simulations at about
229 run-minutes against 192 here, so the slow and fast corners may cost up to a fifth more.
The function bench is now the largest item by far. Its clock runs through both windows, and the
clock edges set most of its time steps. A copy of the deck with the clock stopped after 30 cycles
(15 us, after READY) took 109 s against 137 s at tt, with the same figures to the last digit
printed, which would save about 13 core-minutes. It is not in the bench, because the function
rows are meant to hold with the clock running.

Calibration comparator with output offset storage
-------------------------------------------------

The search at two clock cycles a bit ended 1.5 to 3.7 LSB below the regulated null (see "Search
ending below the regulated null"), because ``ldo_latch`` compared CMP with a fixed threshold of 1.1
to 1.29 V while M6's diode connection left CMP near 0.53 V at the end of EQ. ``a1_cmp`` now reads
residuals at the two-cycle read (STROBE 250 ns after EQ falls, Q taken at the end of that cycle)
and prints ``cmp_resolution_lsb``, the smallest residual above which every residual of either sign
is read right after a -8 or +8 LSB trial. On the tree with the fixed threshold it read 2 LSB at
tt_27C_1v80 and ss_n40C_1v62 and gave no figure at ff_105C_1v98, where a +2 LSB residual left CMP
at 1.21 V at the strobe and was read as a zero.

The bench no longer takes the LSB from DC sweeps through the open-loop gain, which took 22 to 26
minutes on the extracted A1. Two operating points with a bench servo on VRS hold CMP at ITP with
the first stage free, which is M6 carrying exactly I6, at codes 15 and 16, and their VRS
difference is the LSB (0.532, 0.442 and 0.611 mV at tt, ss and ff). A corner now takes about
1.5 CPU minutes.

Design
~~~~~~

``ldo_latch`` is now a pfet-input StrongARM latch, precharged low, whose second input REF holds
CMP's own level from the end of EQ. While CAL and A1's EQ (``eqa`` in ``ldo_core``) are both high,
M6 is diode-connected, CMP sits at VGS6 with the trial's residual in M6, and a transmission gate
copies CMP onto REF. When EQ falls the gate opens, and the latch reads the sign of CMP - REF.
A residual of 0.1 LSB then moves CMP by about 40 mV by the strobe, and the latch's own offset
counts for little against that. Q is high when CMP is above REF and low in reset, as before.
The latch makes its own AND of CAL and EQ and its own complements.

==================  ================================================================
Part                Sizing
==================  ================================================================
REF capacitor       cap_mim_m3_1, 11 um square, about 0.25 pF. This is close to CMP's
                    own 0.24 pF in calibration, so the strobe's kickback is common
                    mode. kT/C is 0.13 mV rms.
Input pair          pfet_01v8_lvt, w = 4 l = 1. A1's pair gives a mismatch constant of
                    about 0.86 mV x sqrt(320 um2) = 15 mV um, so 4 um2 predicts 7.7 mV;
                    the latch bench reads -7.0 to +5.8 mV over 8 samples at
                    ss_n40C_1v62 (sigma 4.4 mV), 0.011 LSB at the read's 397 mV/LSB.
Sampling switch     nfet_01v8_lvt w = 0.84 l = 0.15 with a pfet of the same size, which
                    is off at CMP's level and only balances the overlap charge.
Regenerative pair   Regular devices, w = 1 l = 0.15, reset to VSS.
==================  ================================================================

The first version used regular pfets for the pair and a minimum regular nfet switch. At
ss_n40C_1v62 the pair had 0.1 to 0.2 V of overdrive at CMP's 0.55 V, and the latch took 84 to
116 ns to decide 50 mV (latch bench, 8 samples), with one sample leaving REF 11 mV short of CMP.
The lvt pair decides in 1.16 to 1.25 ns there (0.65 ns at tt), and every sample holds REF within
1.2 to 1.3 mV of CMP.

Fixed offset of the switches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two switches open as EQ falls, and their charge is the same at every trial, so it acts as a fixed
comparator offset that the regulated loop does not have. We read it in LSB as the departure it
causes at the strobe divided by the departure of a residual.

- The sampling switch. The lvt nfet holds W L Cox (VGS - VT) = 0.126 um2 x 8.3 fF/um2 x 0.7 V,
  about 0.7 fC, at tt. About half of it reaches REF as the gate falls, which is -1.5 mV on
  0.25 pF. The latch bench reads REF held 1.3, 1.9 and 2.6 mV below CMP at ss, tt and ff. REF low
  reads as CMP high.
- A1's diode switch (0.42 x 0.15 um a device). About 0.2 fC reaches ITP's 1 pF, so ITP steps down
  by about 0.2 mV. M6's gain of about 98 turns that into up to 20 mV on CMP, of which about half
  has arrived 0.25 us later, since CMP settles with about 0.2 us. This also reads as CMP high.

``a1_cmp`` runs a zero residual after each trial and prints the mean departure over the read's
slope as ``cmp_offset_lsb``, and half their difference as ``cmp_memory_lsb``:

==============  ==================  ===================  ===============  ===============
Corner          Departure at zero   Read slope           cmp_offset_lsb   cmp_memory_lsb
==============  ==================  ===================  ===============  ===============
tt_27C_1v80     +14.4 mV            381 mV/LSB           +0.038           -0.006
ss_n40C_1v62    +6.2 mV             397 mV/LSB           +0.016           -0.004
ff_105C_1v98    +22.7 mV            356 mV/LSB           +0.064           -0.005
==============  ==================  ===================  ===============  ===============

The offset stays below 0.1 LSB at the three corners and makes the search end slightly high. Most
of it is the diode switch, which belongs to A1. It also sets the resolution. At tt and ff the
smallest negative residual that fails (-0.02 and -0.05 LSB) lies inside this offset.

Results
~~~~~~~

All runs use the extracted A1, A2, DAC and filter, with the other blocks as schematics.

=====================================  ==============  ==============  ==============
Figure                                 tt_27C_1v80     ss_n40C_1v62    ff_105C_1v98
=====================================  ==============  ==============  ==============
a1_cmp cmp_resolution_lsb, before      2               2               none
a1_cmp cmp_resolution_lsb, after       0.05            0.02            0.1
trim_check search_error_lsb, before    -1.52           -3.73           -1.07
trim_check search_error_lsb, after     +0.48           +0.27           -0.07
latch t_decide_ns (50 mV)              0.65            1.20            0.48
latch offset_mv (nominal)              -3.3            -3.0            +0.6
=====================================  ==============  ==============  ==============

The searched codes are now 16, 16 and 15 against nulls of 15.52, 15.73 and 15.08. The function
bench at tt_27C_1v80 ends on code 16 with +0.045 % at 0.1 mA and -0.130 % at 10 mA (the first
version of the latch, below, ended there on code 15 with -0.047 and -0.220 %). Over 8
samples at ss_n40C_1v62, ``trim_check`` reads -1.52 to +0.19 LSB, against -1.97 to -7.43 LSB
with the fixed threshold, and three samples (5, 7 and 8) stay outside 1 LSB. The next section
shows that their error is the divider's.

Search error over the samples, term by term
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

We separated the terms on each sample's own netlist and seed. The run deck that ``trim_check``
wrote for the sample was solved again with its control section replaced by operating points, and
no device was added. The mismatch draw therefore stays the same. Each deck gives the following:

- Regulated operating points at the codes around the search. They give the null ``cn`` (VOUT =
  1.2 V) and the code ``c0`` at which VFB equals VRS.
- Calibration operating points (CAL and HALF high, EQ low, through the bench's control muxes),
  with a current servo on ITP that holds CMP at ITP. This gives the code ``b`` at which the
  residual current is zero. A perfect comparator then ends on ``floor(b)``.

The error ``searched - cn`` then splits into the following terms:

- comparator: ``searched - floor(b)``
- quantisation: ``floor(b) - (b - 0.5)``, always within half an LSB
- calibration against regulation: ``(b - 0.5) - c0``. This is M6 at its regulated VDS and current
  against VGS6 in calibration, through the first stage's gain, together with A2's offset current
  in M6.
- divider: ``c0 - cn``. This is the ratio's own error, which the search cannot see.

Samples at ss_n40C_1v62, in LSB (searched code / null, then the terms):

==========  ======================  =====  ==========  ============  =================  ========
Latch       Sample                  Error  Comparator  Quantisation  Cal. against reg.  Divider
==========  ======================  =====  ==========  ============  =================  ========
fixed       nominal, 12 / 15.73     -3.73  -3          -0.44         -0.10              -0.19
fixed       1, 7 / 11.85            -4.85  -4          +0.48         -0.17              -1.16
fixed       2, 15 / 17.67           -2.67  -2          -0.26         +0.02              -0.43
fixed       3, 12 / 15.76           -3.76  -2          -0.48         -0.17              -1.11
fixed       4, 10 / 12.82           -2.82  -2          -0.19         +0.04              -0.67
fixed       5, 16 / 17.97           -1.97  -2          +0.11         +0.20              -0.28
fixed       6, 17 / 19.30           -2.30  -2          -0.09         +0.08              -0.29
fixed       7, 12 / 15.31           -3.31  -2          -0.48         +0.01              -0.84
fixed       8, 8 / 15.43            -7.43  -6          +0.11         -0.16              -1.38
held        nominal, 16 / 15.73     +0.27  +1          -0.44         -0.10              -0.19
held        1, 11 / 10.81           +0.19  0           +0.48         -0.38              +0.08
held        2, 17 / 17.33           -0.33  0           -0.26         +0.11              -0.17
held        3, 15 / 14.89           +0.11  +1          -0.48         +0.05              -0.46
held        4, 12 / 12.80           -0.80  0           -0.19         -0.12              -0.49
held        5, 18 / 19.23           -1.23  0           +0.11         -0.29              -1.06
held        6, 19 / 19.54           -0.54  0           -0.09         -0.04              -0.41
held        7, 15 / 16.31           -1.31  +1          -0.48         -0.10              -1.73
held        8, 14 / 15.52           -1.52  0           +0.11         +0.05              -1.69
==========  ======================  =====  ==========  ============  =================  ========

At tt and ff (no mismatch) the held latch gives +1, -0.43, +0.08, -0.17 and 0, -0.42, +0.53,
-0.18 LSB.

A1's and the DAC's devices come before the latch in the netlist, so a seed draws them the same
with either latch. ``b``, and so the quantisation term, agrees to the third decimal between the
two latches. The devices after the latch (A2, the pass stage with its divider, the detector) are
drawn differently, which is why the nulls and the divider terms differ for the same seed.

With the fixed threshold, every trial read too low by 2 to 6 codes. With the held level, the
comparator errs only next to a code's boundary. The four reads that went wrong (ss nominal,
samples 3 and 7, and tt) had residuals of +0.058, +0.023, +0.018 and +0.072 LSB, and all four
were read high. This agrees in sign with the switches' fixed offset, but is two to four times what
``a1_cmp`` shows at those corners. The difference between the core and the bench was not
separated. Each such read moves the error by one
code but leaves it at about half an LSB, since the boundary was that close.

The failing samples are the divider's. Samples 5, 7 and 8 have divider terms of -1.06, -1.73 and
-1.69 LSB (0.10 to 0.16 % of VOUT, at 1.1 mV a code). The search cannot see this term, while
``search_error_lsb`` compares with VOUT's own null, so the ``search_error_mismatch`` row holds the
divider's mismatch as well as the search. The accuracy table gives the divider 0.10 % of its own.

The following terms were not separated per sample:

- The latch's own offset. The latch bench draws other devices for the same seed, so only its
  spread can be given, 4.4 mV sigma at ss_n40C_1v62 (0.011 LSB).
- M6 and the mirror. Their mismatch and the input pair's make up A1's offset, which ``b``
  contains and the search trims. They reach the error only through the calibration-against-
  regulation term (-0.38 to +0.11 LSB held, -0.17 to +0.20 fixed), which also holds A2's offset
  current and was not split further.
- The DAC. Its step at each code, read from the servo's residual current, ranges from 11.4 to
  39.2 nA over the samples against 29.2 nA nominal. The MSB's carry gave the smallest steps, for
  example 17.9 nA against 27.8 nA in sample 3. These steps are in the codes themselves, so they
  move ``b`` and the quantisation term but add no error of the search. Within each term the
  analysis is linear between adjacent codes.

A1's first stage short of 60 dB
-------------------------------

Load regulation at the searched code was -0.173, -0.191 and -0.209 % from 0.1 to 10 mA at tt, ss
and ff (trim_check, extracted core), because M6's VGS rises about 0.16 V as I6 follows the load
and the first stage divided it by only about 43 dB. The pair's own output resistance set that
figure.

The ``a1_gain`` bench now reads the first stage in the regulated core, with a probe source in
series with A1's VFB input, as ``|v(itp)| / |v(vfb) - v(vrs)|`` at 1 Hz, and prints it only when
VOUT is regulated and 0.1 Hz agrees within 0.1 dB. Two traps came up on the way. With the AC
source on VREF, the common mode moved with the signal, and with VIN behind the supply's 0.5 Ohm,
the load's AC current moved VIN, whose path into ITP outweighed the tiny closed-loop input at
10 mA. VIN is now held stiff in this bench. On the tree before the change (extracted A1) it read:

==================  ==============  ==============
Corner              0.1 mA (dB)     10 mA (dB)
==================  ==============  ==============
tt_27C_1v80         43.7            42.6
ss_n40C_1v62        43.2            23.4
ff_105C_1v98        42.5            38.0
ss, 4 samples       43.0 to 43.4    27.9 to 42.7
==================  ==============  ==============

The 23.4 dB at ss and 10 mA is the trim DAC, not A1. ITP sits at 0.72 V there, and the DAC's nfet
steering switches, with their gates at VIN = 1.62 V, run out of gate drive. With its outputs
replaced by ideal copies of their DC currents the same state gives 65.6 dB (cascoded pair,
schematic). Swept alone at ss and -40 C, the DAC's output conductance on ITP at code 16 is 8 nS up
to 0.60 V, 17 nS at 0.66 V, 92 nS at 0.70 V and 760 nS at 0.72 V.

Cascode on the pair
~~~~~~~~~~~~~~~~~~~

We kept the telescopic form, since a folded stage needs about twice the tail in its folded
branches to slew ITP upward at A1's full current, and the quiescent budget has 0.3 uA left. Each
side of the pair got two pfet_01v8_lvt cascodes of w = 20, l = 2. Their gate (VBC) hangs one
narrow diode below the tail, with 0.35 to 0.59 uA taken from the tail by an nfet on VCN, so the
pair keeps VSG(diode) - VSG(cascode) at any common mode and no supply current is added. Each step
and what it gave (schematic, dB at 0.1 / 10 mA):

=====================================================  ==========  ==========  ==========
Step                                                   tt          ss          ff
=====================================================  ==========  ==========  ==========
Cascodes w = 15 l = 1, well on the tail, diode l = 2    64.1/60.4   64.0/47.2   54.2/38.0
M6 w = 48 (ITP 70 mV lower), diode w = 1 l = 1          .           26.5/24.8   27.2/25.8
Diode w = 0.42 l = 1                                    .           55.4/54.3   45.8/42.1
Diode l = 2                                             64.3/63.2   64.1/62.7   56.8/49.0
Pair and cascodes in a well on VIN, cascodes l = 2      65.5/65.6   65.3/63.9   60.4/63.6
Diode l = 4, mirror cascodes w = 24 l = 2               70.5/70.6   70.0/67.9   62.3/67.2
=====================================================  ==========  ==========  ==========

The first row failed at ff because the tail sat at 0.89 V and the ITP cascode was in triode at
10 mA, and at ss because ITP at 0.72 V took the DAC out. A wide diode left the pair 0.02 to 0.04 V
and a short one 0.10 V, where its gds rose tenfold. The well on VIN lifts the tail by the body
effect to 1.09 V at ff (1.35 V at ss, still 159 mV of tail margin at 1.62 V), and that made room
for both the pair (0.19 to 0.30 V) and the cascode.

The window for ITP
~~~~~~~~~~~~~~~~~~

ITP must stay above about 0.38 V at ff and 0.1 mA, where the mirror and its cascode need their
VDS, and below about 0.62 V at ss and 10 mA for the DAC, allowing for its switches' mismatch.
M6's VGS spreads about 0.26 V between those two cases whatever its width, so the window is about
0.05 V short. What we tried against it:

- M6 at w = 64 and 96, which lowers ITP at both ends. w = 96 met the ss samples (63.3 dB) but left
  ff at 0.1 mA at 51.1 dB (ITP 0.36 V).
- The limiter's pair four times wider, which halves its drop under M6 at 10 mA. It cost 4.5 deg
  at ff and 0.1 mA (less degeneration of gm6) and 150 mV of wake overshoot (below).
- VCN lower, and narrower mirror cascodes. Both squeezed the mirror at ff below 60 dB.
- The mirror at w = 24 l = 3 (w/l = 8, see below) and cascodes at l = 2 or 4 kept ff at 0.1 mA at
  62 to 66 dB.

M6 at w = 64 with the wider limiter met every sample on the schematic, but the wake then
overshot by 150 mV at ss and 0.1 mA (start), and the search ended 1 LSB lower at ss, since M6's
Miller capacitance slows ITP after EQ. Those figures count for more than a row on the DAC's
headroom, so M6 stays at w = 48 with the first limiter.

A1's DC gain with no load rose from 74 to about 105 dB, and the loop with no external load lost
3 deg at tt (25.8 against 28.8 deg, schematic), where it crosses on A1's zero alone. Cc went from
2.5 to 2.8 pF, which gives 2 deg back and 31.3 deg on the extracted A1.

The hold equalises ITP to ITN, so ITN must sit at M6's trip. With M6 at w = 48 or more and the
mirror at w/l = 2, ITN stood 66 mV above the trip (a1_offset, tt), and the wake overshot. The
mirror went to w = 24 l = 3 (the same 72 um2 a device), which puts ITN 1.9, -1.1 and 3.9 mV from
the trip at tt, ss and ff.

Result, extracted A1 in the schematic core (``a1_gain``):

==================  ==============  ==============
Corner              0.1 mA (dB)     10 mA (dB)
==================  ==============  ==============
tt_27C_1v80         70.8            70.8
ss_n40C_1v62        70.0            67.1
ff_105C_1v98        63.3            67.5
ss, 4 samples       69.7 to 70.9    53.7 to 69.0
==================  ==============  ==============

The first_stage_gain row is met. The mismatch row is not (open): two of four samples at ss and
10 mA read 53.7 and 54.5 dB with ITP at 0.65 to 0.66 V. Sample 4 of an earlier build read 75.5 dB
with the DAC's outputs made ideal, so the DAC's switches set it. Steering switches that keep their
drive at 0.7 V and 1.62 V (lvt nfets, or pfets to the rails) would close the window, and belong to
the DAC.

With the cascoded A1 drawn (DRC and LVS clean, 20618 um2 against about 15600 before), the
extracted A1 in the schematic core gives:

=========================================  =======================  =======================
Figure                                     Before                   Cascoded A1
=========================================  =======================  =======================
Load regulation, ss (trim_check)           -0.191 %                 -0.007 %
Phase margin, tt / ss / ff at 0.1 mA       .                        59.7 / 65.9 / 56.2 deg
Phase margin, ff at 1 mA                   49.3 deg                 52.6 deg
Phase margin, no load, tt / ss / ff        . / 32.5 / .             31.3 / 33.2 / 35.2 deg
Gain margin, ff at 6 mA                    10.7 dB                  11.1 dB
Undershoot / overshoot, ss                 57.3 / 63.7 mV           63.3 / 61.7 mV
Undershoot / overshoot, ff                 .                        34.3 / 48.5 mV
Quiescent current, tt                      75.7 uA                  75.5 uA
Tail margin, ss (a1_headroom)              .                        158 mV
Trim half range / offset sigma, ss         .                        6.97 / 1.09 mV (6.4)
Search error, ss (trim_check)              -3.73 LSB                -4.71 LSB
=========================================  =======================  =======================

The undershoot at ss is 3 mV above the aim of 60 mV, the price of Cc = 2.8 pF. The search at ss
ends one code lower than before (code 11 against a null of 15.66). The comparator still reads CMP
against the latch's fixed threshold, and the slower ITP after EQ (M6 three times wider, and the
cascodes' capacitance) delays the read; the latch's output offset storage is the cure for both.

Warm wake at ss and 10 mA (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The warm wake at ss_n40C_1v62 and 10 mA reads 4.97 us (start, extracted A1), against 2.97 us
before. VOUT reaches 1.198 V about 1.3 us after EN, then sags to about 1.188 V near PRESET's fall
and comes back only at READY. A pull-down on VBC through power-down did not change it. At 0.1 mA
the wake reads 3.19 us with Cc = 2.5 pF and 3.44 us with 2.8 pF (3.22 us before), and VOUT
peaks 96 mV above its final value with 2.8 pF (52 mV with 2.5 pF, about 55 mV before), above the
plan's 1.26 V. The cold start stays at 12.4 and 12.5 us at 0.1 and 10 mA. The cause is not found
yet; the wake's sensitivity to small changes in A1 (peaks from 8 to 154 mV over the variants
tried at ss) points at the gate's crossing of the dead zone, which the cures of the warm-wake
budget address.

Search error against A1's own null
----------------------------------

The split of the search error by terms (above) showed that the divider's ratio error reaches the
search error when the null is taken where VOUT crosses 1.2 V: up to -1.73 LSB in one sample at
ss_n40C_1v62. The search sees A1's inputs only, and the accuracy table gives the divider a term
of its own, so a search error taken against VOUT's null judges the divider twice and the search
not at all. The function bench now walks the codes toward the one at which VFB meets VRS in the
regulated state at 0.1 mA and takes the null there. It also prints the divider's ratio error at
the searched code (``divider_pct``, VOUT over twice VFB, less one) and, for information, VOUT's
own null extrapolated from the same two codes (``vout_null_code``, ``vout_null_error_lsb``). The
accuracy row still holds VOUT itself, with every term in it.

At tt_27C_1v80 (extracted core, the held latch, A1 as it was) the two nulls are 15.348 and
15.518, so the divider stands at -0.016 % with no mismatch. We have not traced that part. Over
the 24 samples of the accuracy row, with the held latch and A1 as it was:

===================================  ==================  ==================  ==================
Figure, 8 samples a corner           tt_27C_1v80         ss_n40C_1v62        ff_105C_1v98
===================================  ==================  ==================  ==================
search_error_lsb, nominal            +0.65               +0.46               +0.11
search_error_lsb, samples            -0.09 to +0.57      -0.45 to +0.41      +0.14 to +1.21
divider_pct, samples                 -0.047 to +0.132    -0.045 to +0.134    -0.051 to +0.126
load_reg_pct, samples                -0.23 to -0.14      -0.79 to -0.14      -0.26 to -0.19
vout_err_pct, samples                0.10 to 0.24        0.13 to 0.83        0.12 to 0.23
===================================  ==================  ==================  ==================

Two samples at ff (1 and 6) end one code high, +1.05 and +1.21 LSB, and at ss two samples print
no accuracy figure: sample 1's 0.1 mA window moves 6.7 mV and sample 6's 1.1 mV. The worst
accuracy figure, 0.83 % at ss sample 8, is its load regulation (-0.79 %), which the cascoded
first stage of the next entries removes.

CPU time, second pass
---------------------

The estimate above left little room for the corners, where a run costs up to a fifth more than at
typical, and for a machine under load, where the same deck took 30 to 80 % more CPU time than it
did alone. Three more cuts went in. Each was run at tt_27C_1v80 beside the deck before it, at the
same time on the same machine, so the CPU times compare within a pair only:

=================================================  ===========  ===========  ====================
Change                                             Before (s)   After (s)    Figures
=================================================  ===========  ===========  ====================
function: clock stopped at 17 us, after READY,     164          136          the same to the last
and steps of up to 10 ns                                                     digit printed
function: kit transmission gates for the muxes     249          188          the same
start: steps of up to 10 ns                        244          218          t_wake 2.0044 against
                                                                             2.0047 us
iq: steps of up to 10 ns                           134          124          the same
wake_step: steps of up to 10 ns                    150          124          44.71 against 44.73 mV
=================================================  ===========  ===========  ====================

The clock may stop once READY is high (the pin table), and the start and iq benches already stop
it. Its edges set most of the function bench's time steps, and with the clock stopped the steps
were still held at 5 ns by the analysis' own default, which only the 10 ns ceiling lifts. The
loadstep bench keeps 5 ns, since its undershoot is the main figure. The selectors are two kit
transmission gates a control (about 3 kOhm), against the twelve transistors of a kit mux2_1.

We also tried ngspice's default reltol of 1e-3 in place of 1e-4. The function bench read the same
at tt and ss and took 20 % less time, and the start bench's times moved by 0.005 us at most. But
the recover bench's final window at ss_n40C_1v62, 0.1 mA, from 1.4 V moved 0.99 mV against
0.31 mV with 1e-4, next to the 1 mV rule of every flat window, so reltol stays at 1e-4.

Warm wake with the cascoded first stage (open)
----------------------------------------------

With the held-reference latch and the cascoded first stage together, the start bench (extracted
core) reads the warm wake at 2.62 and 2.43 us at tt_27C_1v80, 3.44 and 4.96 us at ss_n40C_1v62 and
2.36 and 1.88 us at ff_105C_1v98, at 0.1 and 10 mA. Before the cascodes it read 2.02, 1.64, 3.22,
2.97, 1.42 and 1.32 us, so the wake is slower at every corner and ff at 0.1 mA now misses 2 us as
well. The waveforms show two kinds of slowness:

- At tt and 10 mA VOUT reaches 1.184 V 2 us after EN and then creeps into the band at about
  10 mV/us, entering 1 % at 2.43 us.
- At light load the wake rings. At tt and 0.1 mA VOUT peaks at 1.214 V 2 us after EN and falls to
  1.181 V 0.5 us later. At ff and 0.1 mA it swings between 1.06 and 1.25 V with a period of about
  0.75 us for 2 us.

Both point at A1's own settling in the soft enable's state, where PRESET holds A2 neutral and A1
alone closes the loop. The cascodes raise ITP's resistance about thirty times, the mirror now has
four times the gate area (its pole near 9 MHz by hand, against about 37 MHz before), and Cc went
from 2.5 to 2.8 pF for the no-load margin. We have not separated these terms. The loop bench in
the soft enable's state, which the wake's own work adds, is the run that should tell them apart.
The accuracy rows were worth more than the wake's figures, which missed 2 us at ss before, so the
cascoded first stage stays.

The whole ``.ci/run`` of this build, in a fresh clone with an empty HOME, took 1935 s on 8 cores
and printed 208.5 core-minutes, over the 190 that two hours on 2 cores allow. The run folders put
the function bench at 76 run-minutes (27 runs of about 170 s), start at 33 (6 of about 330 s),
powerup at 23, the model at 15, recover at 10 and wake_step at 8; the planted faults' reruns took
398 s of wall time. The cascoded first stage made the benches with a soft enable slower: the same
start run took 218 s before it and 300 to 390 s after, as VOUT now rings and creeps through the
wake. Single runs on this machine also vary by 20 to 50 % with the host's load. The next cuts, none
of them run yet:

- The function bench's clock may stop about 0.85 us after READY (14.6 us) instead of 17 us, and
  the start bench's likewise after each READY.
- The model's sink tables may take 10 mV steps. Each point needs gmin stepping against the
  cascoded first stage, and the two tables still take about 70 s each at 5 mV.
- The fault on A2's bias reruns the iq bench at three corners (about 190 s each). A shorter row
  that it also fails would catch it for less.
- The warm wake's own cure should take back most of the soft enable's added time.
