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
