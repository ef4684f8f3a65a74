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

Soft enable at ff_105C_1v98 (open)
----------------------------------

The function bench at ff_105C_1v98 reads 56.3 % at 0.1 mA with the five-cycle soft enable. Its
waveforms show the gate falling to about 0.5 V as soon as HOLD is released and A2 is enabled, VOUT
at VIN, and the gate then coming back only to about 1.6 V, which leaves the pass device conducting
more than the bleed and the load; PRESET's release then hands A2 a VFILT near VIN. With the
eight-cycle soft enable the same bench read 1.7 %, but the same waveforms show VOUT at VIN for
3.5 us, a collapse to 0.3 V, and at 10 mA a limit cycle between 0.8 and 1.45 V whose mean happened
to be near 1.18 V; so the corner was broken before the change. What pulls the gate down at A2's
enable and what holds it near 1.6 V is not found yet. It is listed under the function row.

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

Soft enable at the slow and fast corners (cause found, fix not in)
-----------------------------------------------------------------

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

A fix was built on a copy of the tree and not yet brought in: A1 is switched off for two clock
cycles after the search (its clamps recharge Cc and VRS is discharged), a bias-good signal from
ldo_bias releases HOLD and the ramp reset, and the bleed goes. On that copy the function bench read
0.18 % at tt_27C_1v80 and 0.32 % at ss_n40C_1v62 and still failed at ff_105C_1v98 (55.9 %), and the
warm wake took 3.9 to 7.5 us, because A1 must lift ITP from its power-down clamp to M6's trip
through Cc before it can move the gate. A1 needs ITP held near its trip level in power-down, and
the filter needs a fast preset path at every VOUT.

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

Rz is 3 kOhm (res_high_po w=0.35 l=2) and Co 218 pF (120 units).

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
