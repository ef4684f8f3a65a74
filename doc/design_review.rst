Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan,
and a second reading added five cases. Each row gives the failing case, its severity, what was done
about it, and the run that covers it with its corner, figure and result. Runs are ``signoff sim
signoff/birate-ldo.toml BENCH --corner CORNER`` on the schematic netlist unless the row says
otherwise. ``make review`` repeats them over the three corners. The rows of the first two readings
record the runs of their time; the third table gives the present figures.

First reading
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 30 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
     - Status
   * - F1
     - VREF on A1's non-inverting input gives positive feedback, and VOUT latches to a rail.
     - high
     - VFB on A1's non-inverting input, VRS (the soft-started VREF) on its inverting input. The
       calibration switch moves the non-inverting input from VFB to VREF.
     - ``loop --at iload=1e-3 --at a2on=0``, tt_27C_1v80: A1 alone has 92.3 dB of loop gain at
       10 Hz with its phase near 0 degrees, so the feedback is negative. ``function``,
       tt_27C_1v80: VOUT 1.1993 V at 0.1 mA after calibration.
     - closed
   * - F2
     - A loop bench broken at the VOUT sense leaves A1's path closed through the divider.
     - high
     - The loop bench builds the blocks itself and breaks the loop at the pass gate, where both
       paths meet, with a voltage and a current injection.
     - ``loop`` at 0.1, 1 and 10 mA, tt_27C_1v80: both paths 61.8, 75.5 and 62.1 degrees at 0.76,
       5.4 and 14.8 MHz. A1 alone (``a2on=0``): 21.7, 52.1 and 86.0 degrees. A2 alone
       (``a1on=0``): loop gain below 1 at 10 Hz, as the filter makes A2's path AC only.
     - closed
   * - F3
     - The 0.5 to 10 mA step cannot be held to 80 mV by the small-signal loop.
     - high
     - The plan treats the step as a large-signal event carried by an expansive A2. The present
       A2 has one output unit a side, about 5 uA at 50 mV and 92 uA at 200 mV, because fourteen
       units made the loop oscillate.
     - ``loadstep``, tt_27C_1v80: undershoot 592 mV, overshoot 105 mV, gate from 1.105 V down to
       0.665 V. Waveforms of the same run show VOUT ringing near 20 MHz through the ramp, and
       ``loop`` at 2, 4 and 6 mA gives 62, 53 and 54 degrees but only 10.4, 7.8 and 7.2 dB of gain
       margin.
     - open, listed
   * - F4
     - A low-impedance A2 holds the gate and removes A1's gain.
     - high
     - A2's output is a common-source push-pull pair with no follower, idle at zero input.
     - ``loop`` at 0.1, 1 and 10 mA, tt_27C_1v80: A1's gain with A2 and the pass gate on its
       output is 78.9, 79.1 and 79.0 dB (83.1 to 83.2 dB with A2 off), against the plan's 80 dB.
       ``a2_dc``, tt_27C_1v80: A2's output current at zero input -0.21 uA.
     - open, 1 dB short
   * - F5
     - A1's Miller loop clamps A2's upward gate swing, so the 10 to 0.5 mA step overshoots.
     - high
     - A1's sink is limited by a series nfet to about 3.5 I6 (51 uA at typical).
     - ``a1_headroom``, tt_27C_1v80: I6 14.9 uA, sink limit 51.5 uA. ``loadstep``,
       tt_27C_1v80: overshoot 105 mV, since A2's source current (36 uA at 200 mV) is below the
       sink limit.
     - open, listed
   * - F6
     - The soft enable had no soft start, so VOUT overshoots toward VIN.
     - high
     - ``ldo_softstart`` ramps A1's reference through 243 kOhm and 2 pF, and a 1 mA bleed is on
       from EN to READY.
     - ``start``, tt_27C_1v80: peak 117 mV at 0.1 mA and 34 mV at 10 mA, inrush 16.2 and 18.8 mA
       (limit 50 mA). The 0.1 mA peak comes at the bleed's release, a 0.9 mA load drop, and is
       above the plan's 1 %.
     - open, listed
   * - F7
     - A 2 us warm wake is out of reach with A1 alone.
     - high
     - The plan's wake, A2 driving VOUT toward the VFILT held through power-down, was built and
       gave 2.60 us at 0.1 mA and 1.94 us at 10 mA, but it fails once VFILT has leaked (S1). A
       wake now runs the soft enable with the held charge unused, and A1's bias line gets 8 uA so
       that A1 is biased within 0.5 us of EN.
     - ``start``, tt_27C_1v80: wake 5.56 us at 0.1 mA and 4.41 us at 10 mA. The ramp's 0.5 us
       time constant and the bleed's release at 4.25 us, which adds 120 mV at 0.1 mA and 34 mV
       at 10 mA, set these figures.
     - open, listed
   * - F8
     - A stopped clock after READY leaves the sequencer untimed, and a supply ramp with random
       flop states can set a false valid flag.
     - medium
     - CLK must run while EN is high and READY is low, RST_N is held low until VIN is in range,
       READY is EN and a registered flag, HOLD = not(EN and valid and RST_N), and EN low clears
       the sequencer and READY asynchronously.
     - ``start``, tt_27C_1v80: the clock stops at 17 us, EN falls at 20 us and rises at 25 us,
       and READY rises 4.75 us after EN. ``make logic-powerup`` (Icarus): eight random power-up
       states under RST_N low, a full search every time, powerup_failures = 0.
     - closed
   * - F9
     - The trim step follows kT/q and the offset does not, so a DAC sized at typical covers 3.1
       sigma at ss and -40 C.
     - medium
     - The half range is sized at ss and -40 C.
     - ``a1_trim``: half range 8.23 mV at tt_27C_1v80, 6.80 mV at ss_n40C_1v62 and 9.50 mV at ff_105C_1v98.
       ``a1_offset`` with 30 samples at tt_27C_1v80: sigma 1.03 mV. The goal trim_cover_sigma is
       6.58 (at least 4).
     - closed at typical; the offset at ss is not sampled
   * - F10
     - The offset-binary DAC leaves up to a whole LSB, and the comparator remembers the previous
       trial.
     - medium
     - HALF adds half an LSB during the search, EQ equalises A1's first stage for half of each
       settling cycle, and the Miller capacitor is shorted during calibration.
     - ``a1_cmp``, tt_27C_1v80: after a -8 LSB trial, +0.05 LSB is read wrong at 0.5 and 1 us, +0.1 LSB wrong at 0.5 us and right at 1 us, +0.25 LSB right at both. After a +8 LSB trial, -0.05 LSB is wrong at both, -0.1 and -0.25 LSB right. cmp_ok = 0.
       The trim model (``tests/test_model_trim.py``) shows that HALF on ITP, as drawn, ends the
       search one LSB low on average (residual +0.5 to +1.5 LSB). With the unit on ITN,
       ``function`` (extracted) reads 0.330 % at ff_105C_1v98 but +2.08 % at tt_27C_1v80 and
       0.1 mA, where the light-load soft enable's overshoot is still decaying, so the move waits.
       ``logic`` (no corner): 91 cases against the trim model, 12 of them with a comparator that
       reads a residual of up to 0.25 LSB wrong, failures = 0
     - open, listed
   * - F11
     - The pass device sized at its dropout edge falls into triode at ss, -40 C, 1.62 V.
     - medium
     - 1000 um by 0.15 um of pfet_01v8, sized for saturation.
     - ``pass_dc`` at 10 mA and 1.2 V: VSD - VDS,sat 227 mV (gm 85 mS) at ss_n40C_1v62, and 164
       mV (gm 65 mS) at ss_n40C_1v62 with ``--at temp=105``.
     - closed
   * - F12
     - A 10 uA tail and a 20 um2 pair give an offset sigma of 3.4 mV, so codes pin at the ends.
     - medium
     - An lvt pair of four instances a side, 320 um2 a side, from the kit's matching constant.
     - ``a1_offset`` with 30 samples, tt_27C_1v80: sigma 1.03 mV (at most 1.2). ``function``
       with 8 samples at tt_27C_1v80: codes 11 to 17.
     - closed
   * - F13
     - The accuracy budget did not add up.
     - low
     - The budget is restated in the plan, and the function bench prints both loads.
     - ``function``, tt_27C_1v80: -0.056 % at 0.1 mA and -0.058 % at 10 mA. With 8 samples the
       worst is 0.20 %.
     - closed at typical

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 30 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
     - Status
   * - S1
     - VFILT leaks away in a long power-down, so a wake after tens of milliseconds sticks near
       0.85 V while A2 fights A1.
     - high
     - A wake with a valid code runs the soft enable of the cold start, with PRESET on while A1
       ramps VOUT up from its reference, so VFILT is set from the regulated VOUT and the held
       charge is not used. The row ``wake_after_leak`` of the project's configuration keeps the
       case.
     - ``filter_hold``, ff_105C_1v98: drift 3.76 mV/ms, operating point 0.254 V (0.90 V at
       tt_27C_1v80). ``start --at leak=1`` (VFILT pulled to 0.25 V in power-down), tt_27C_1v80:
       before the fix VOUT sat at 0.83 V and had not settled 15 us after EN (1 mA); after it,
       5.56 us at 0.1 mA and 4.41 us at 10 mA, the same as ``start`` with ``leak=0``.
     - fixed at the cause; the 2 us limit is missed and listed
   * - S2
     - Undershoot, overshoot and phase margin are judged only on the schematic, and layout
       capacitance could move them past their limits.
     - high
     - A1, A2, the filter and the DAC are drawn, and every bench of the sign-off simulates their
       extracted netlists with the pass device and the output capacitor as kit devices. The
       extracted core needed a smaller nulling resistor and 236 pF at VOUT (design notes, Loop at
       ss_n40C_1v62 and 10 mA).
     - ``loop`` and ``loadstep`` at the three corners, extracted: figures under R1. A2's wiring
       took 3.8 deg at ff 1 mA and A1's 7 to 10 deg at ss 10 mA before the change.
     - closed
   * - S3
     - With the clock stopped during power-down, READY rises at once at the next EN.
     - high
     - EN low clears the sequencer and the READY flag asynchronously, keeping only the code and
       its valid flag, and the release is synchronised to CLK.
     - ``make logic-tb`` (Icarus): EN low with CLK stopped after READY and during the search,
       failures = 0. ``start``, tt_27C_1v80: READY 4.75 us after the wake's EN.
     - closed
   * - S4
     - PRESET at READY leaves A2 idle for the whole burst once CLK stops.
     - high
     - PRESET is asserted and released before READY rises, in the wake as in the cold start.
     - ``make logic-tb``: every READY follows a PRESET pulse with PRESET low, failures = 0.
       ``wake_step``, tt_27C_1v80: a 0.5 to 10 mA step from 29.8 us, just after the wake's READY
       at 4.75 us after EN, with CLK stopped: PRESET low and A2 enabled at the step, undershoot
       620 mV, about the 592 mV of ``loadstep``. The row ``step_after_wake`` keeps the case.
     - fixed in the logic; the undershoot is F3's and listed
   * - S5
     - EN falling during the first soft enable makes the next start a warm wake toward a wrong
       VFILT.
     - medium
     - Every start with a valid code skips the search and runs the whole soft enable (S1), so a
       start after an interrupted soft enable is no different from any wake.
     - ``make logic-tb``: EN low during the first soft enable, then EN high, gives the soft-enable
       outputs for the whole soft enable (nine cycles with the ramp on) before READY, failures = 0.
     - closed in the logic

Review of the first whole build
-------------------------------

The extracted figures below come from ``signoff sim signoff/birate-ldo.toml BENCH --corner CORNER
--samples 0`` with ldo_a1, ldo_a2, ldo_filter and ldo_trimdac simulated from their extracted
netlists and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 30 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
     - Status
   * - R1
     - The loop rang at about 11 MHz through the 0.5 to 10 mA ramp, with 594 mV of undershoot.
     - high
     - A2 rebuilt as a wideband class-AB cell, I6 tracking the load through a pass replica, a 20 uA
       minimum load, A1's nulling resistor made of poly (the switch alone was 114 kOhm at
       ss_n40C_1v62), Cc 2.5 pF and 236 pF at VOUT. ``model/loop.py`` was written first.
     - ``loop`` at no load, 0.1, 1, 2, 4, 6 and 10 mA, three corners, extracted: phase margin
       48.3 deg or more from 0.1 to 10 mA (worst ff_105C_1v98, 2 mA; 49.3 deg at 1 mA), gain
       margin 10.7 dB or more (ff, 6 mA). ``loadstep``, extracted: undershoot 46.1, 56.7 and 31.5
       mV, overshoot 57.4, 63.5 and 44.8 mV at tt, ss and ff. ``model`` at the three corners
       (blocks extracted) prints the four loop conditions: ramp error 23.3, 18.1 and 29.2 mV, k at
       0.1 mA 2.08, 1.21 and 3.55, light-load zero ratio 2.11, 0.77 and 5.69, heavy-load pole
       ratio 5.11, 8.80 and 1.36 at tt, ss and ff, and a model undershoot of 42.3, 43.7 and
       37.7 mV. The light-load zero ratio at ss and the heavy-load pole ratio at ff are below
       the architecture's aims; the loop bench's margins hold there (55.4 deg or more at 0.1 mA,
       10.7 dB or more at ff).
     - closed; the aim of 50 mV and 55 deg is not reached
   * - R2
     - A2 was neither wideband nor class AB: gm 35 to 115 uS, 2.8 to 5.6 uA at 50 mV.
     - high
     - An input cell of flipped voltage followers on units of the constant-gm core's density,
       cascoded mirrors and three cascoded output units a side.
     - ``a2_dc``, extracted: gm 231.9, 181.9 and 301.6 uS at tt, ss and ff; 12.2, 10.1 and 15.2 uA
       at 50 mV; 80.7, 52.2 and 106.2 uA of source (83.8, 59.0 and 109.9 uA of sink) at 300 mV.
       ``a2_ac``, extracted: 18.6 to 20.8 deg of lag at 20 MHz.
     - closed; the peak at ss is below the 60 uA aim
   * - R3
     - The regulator oscillated with no external load, and iq read the mean of a limit cycle.
     - high
     - A 20 uA minimum load in the divider (2 x 30 kOhm); ``iq`` prints VOUT's peak-to-peak, and the
       rows no_load_margin (loop at no load, at least 30 deg) and gain_margin stand in the
       configuration.
     - ``loop --at iload=1e-9``, extracted: 33.3, 32.4 and 36.2 deg at tt, ss and ff.
       ``iq``, extracted: VOUT 1.196 V with 0.24 mV peak-to-peak at tt and 0.05 mV at ff; at ss
       VOUT is still 1.324 V in the window, a slow decay after the soft enable's overshoot rather
       than a cycle.
     - the cycle is gone; idle settling and W4 open, listed
   * - R4
     - Start failed at ss and ff.
     - high
     - Cause: at the end of the search, CAL's fall, HOLD's release and the ramp's start came on one
       edge, so the reconnected Miller capacitor dragged the gate down and VRS kept VREF's charge;
       at ff VOUT then sat at VIN, a second state in which A2 with both inputs near VIN sank more
       than A1's I6. Fix: two park cycles after the search (A1 off, VRS emptied), a bias-good
       signal that holds the gate and the ramp, a two-section ramp, the preset from VOUT through
       10 kOhm, six soft-enable cycles with PRESET on, and A2's nmos output units cascoded.
     - ``function``, whole run: 0.483, 0.464 and 0.555 % at tt, ss and ff (the ff figure at
       10 mA). With four soft cycles ss read 13.8 % at 0.1 mA, because VOUT overshot to 1.45 V and
       PRESET fell with VFILT above VOUT. With 8 samples 0.39 to 14.9 %. ``start``: cold start
       10.3 to 13.7 us.
     - fixed at the cause; ff at 10 mA and the samples open, listed (function, accuracy)
   * - R5
     - The warm wake could not meet 2 us by construction.
     - high
     - The wake's analog part follows EN through bias good, with the two-section ramp and no bleed;
       the clock only ends PRESET and raises READY (5.25 us after EN).
     - ``start``, whole run, leak=0 and leak=1: 1.90, 1.88 and 1.55 us at 10 mA (tt, ss, ff), but
       8.67, 7.13 and 9.35 us at 0.1 mA, where the soft enable overshoots up to 390 mV (3.7 to
       4.8 us with four soft cycles).
     - met at 10 mA; open at 0.1 mA, listed
   * - R6
     - m= copies shared one mismatch draw.
     - medium
     - Every matched device of A1 (bias diode, tail, I6), of the DAC (48 reference units) and of A2
       is a separate instance, and the layout draws each as its own finger.
     - ``a1_offset`` with 30 samples, extracted A1: sigma 1.41 to 1.43 mV over the corners (1.03
       mV with the m= copies of the first build, one draw for all copies).
     - closed
   * - R7
     - Supply rejection was far below the stretch row.
     - medium
     - None of its own; the faster loop raised it.
     - ``psrr --at iload=1e-2``, extracted: 25.6, 22.5 and 27.3 dB at 100 kHz at tt, ss and ff
       (stretch row 25 dB).
     - open at ss, stretch row
   * - R8
     - The trim cover used the offset at typical.
     - low
     - ``a1_offset`` was run with 30 samples at all three corners. The information row of the
       sign-off samples it at tt_27C_1v80 only, as the locked limits set it.
     - ``a1_offset --samples 30``, extracted A1: sigma 1.43 mV at tt_27C_1v80 (whole run), 1.41 mV
       at ss_n40C_1v62 and 1.42 mV at ff_105C_1v98. ``a1_trim``: half range 6.80 mV at
       ss_n40C_1v62, so the cover is 4.77 sigma with the largest sigma (goal at least 4).
     - closed
   * - W1
     - With PRESET on, A2 fights the wake's ramp.
     - high
     - A2 stays enabled through the soft enable, and the preset runs from VOUT through 10 kOhm, so
       VFILT lags VOUT by about 70 ns and A2 damps the ramp instead of fighting it (25 kOhm stalled
       VOUT near 0.9 V at ss).
     - ``start`` at 0.1 and 10 mA, three corners, extracted: figures under R5. The 10 mA wake
       settles without a stall at every corner.
     - closed at 10 mA; the 0.1 mA overshoot is R5's
   * - W2
     - The wake released HOLD and the ramp before the bias was up.
     - high
     - A bias-good signal (a unit of A1's bias mirror into 1.6 MOhm and two inverters) holds HOLD,
       A1's equaliser and the ramp until A1 is biased, and A1's output rests at VIN in power-down.
     - ``start``, ss_n40C_1v62, whole run: wake 1.88 us at 10 mA, cold start 11.1 us.
     - closed
   * - W3
     - Load-tracking I6 loads the gate and costs A1's gain.
     - medium
     - A1's mirror is cascoded, and the replica was cut from w=5 to w=3 (0.44 to 0.53 % of the
       pass current at 10 mA), so M6's VGS moves less between the trim and 10 mA.
     - ``loop``, extracted, operating points at 0.1 and 10 mA with a fixed code: VOUT moves
       -0.17, -0.29 and -0.21 % at tt, ss and ff with the replica at w=3, against -0.25, -0.76
       and -0.37 % at w=5. ``a1_track``, ss_n40C_1v62, schematic: the input shift from the trim's M6
       current to that at 10 mA is -0.72 mV.
     - open, listed under function_tt (first stage near 37 dB)
   * - W4
     - The I6 floor sits between no-load margin and A2's offset current.
     - medium
     - The 20 uA minimum load and A2's cascoded sink.
     - ``loop --at iload=1e-9 --samples 8``, ss_n40C_1v62, extracted: 22.9 to 40.5 deg (sigma
       6.8 deg), nominal 32.7 deg (run with the earlier 218 pF at VOUT, 3 kOhm Rz and w=5 replica). ``a2_offset`` with 30 samples, tt_27C_1v80, extracted: sigma
       1.22 uA against the 0.5 uA that keeps 4 sigma below a third of I6.
     - open, listed (no_load_stability)
   * - W5
     - The falling edge's overshoot rests on A2 beating M6's sink limit.
     - medium
     - The overshoot is set by the ramp's error at the end of the falling edge, dI/dt over
       gm_p K_i, so Cc went from 4 to 2.5 pF; A2's 52 to 106 uA at 300 mV stays above the limiter.
     - ``loadstep``, extracted: overshoot 57.4, 63.5 and 44.8 mV at tt, ss and ff (limit 80).
     - closed

Review of the whole build with the drawn core
---------------------------------------------

This reading took the whole build with the drawn core (findings D1 to D7, and E1 to E5 from one
reading of the revised plan). Runs are ``signoff sim
signoff/birate-ldo.toml BENCH --corner CORNER`` with ldo_a1, ldo_a2, ldo_filter and ldo_trimdac
simulated from their extracted netlists and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 30 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
     - Status
   * - D2
     - The light-load soft enable overshoots and relaxes: start, tt, 0.1 mA, VOUT at 1.40 V after
       bias good and 1.2475 V at READY.
     - high
     - M6's sink limit is raised from about 30 to 270 uA while PRESET is on and CAL is off (eight
       units of A1's bias into ITRK, released through a 0.2 us RC), and the preset resistor went
       from 10 to 40 kOhm, so A2 keeps its zero through the soft enable. See the design notes,
       light-load soft enable.
     - ``start`` before the change, tt_27C_1v80, 0.1 mA, run to 90 us: peak 1.45 V, VOUT 1.244 V
       at 30 us and 1.195 V at 60 us, wake 24 us against the settled value. After, each corner
       at 0.1 and 10 mA: wake 1.98 and 1.81 us (tt), 3.15 and 2.93 us (ss), 1.40 and 1.30 us
       (ff); cold-start peak 36.8 and 11.8 mV (tt), 56.0 and 180.5 mV (ss), 19.1 and 2.1 mV (ff).
       ``function``, nominal: -0.32 and -0.49 % at tt, -0.27 and -0.46 % at ss (code 12 at both).
     - closed at tt and ff; the wake at ss and a ring of the soft enable at ss and 10 mA open,
       listed (warm_wake, soft_enable_ring)
   * - D5
     - The start bench measured the wake against the mean of its last microsecond, while VOUT was
       still falling 2 mV/us.
     - medium
     - The start bench runs 36 us past the wake and takes the final value from its last 5 us,
       which must move by 1 mV or less, or no settling figure is printed. The cold start settles
       toward the same value. The function bench holds its two 5 us windows to 1 mV in the same
       way.
     - ``start`` at tt_27C_1v80 and 0.1 mA before the soft-enable change: 8.67 us printed, 24 us
       against the value 30 us later. After the change, the final window moves by less than
       0.01 mV at every corner and load (start and function, nominal).
     - closed
   * - E4
     - A bleed released as a ramp does not fit the 2 us wake, and A1 winds up at the pass
       device's threshold.
     - medium
     - The bleed stays a cold-start part (on through the search and the park phase). The ITP clamp
       of the plan was not built. At 10 mA M6 carries about 40 uA, more than its 30 uA limit at
       no load, so a clamp on ITP low enough to stop the wind-up at light load would also act at
       10 mA. Raising M6's limit through the soft enable removes the cause instead, and ITP no
       longer leaves M6's range.
     - ``start``, tt_27C_1v80, 0.1 mA: ITP peaks at about 0.8 V, against 1.0 V before, and the
       gate crosses the dead zone in about 0.3 us. At ss_n40C_1v62 the crossing takes about
       0.5 us, 0.23 us after bias good goes to charging ITP to M6's trip.
     - closed at tt and ff; the crossing at ss open with D2
   * - E5
     - A replica that biases the gate to threshold is either too fast or too slow.
     - medium
     - None built. At ss the soft-start ramp still runs ahead of VOUT for about 0.7 us while the
       gate crosses the dead zone, and VOUT then catches up in about 0.3 us. That catch-up is the
       rest of the wake at ss and the start of the ring at 10 mA, so a detector that holds the
       ramp until the pass device conducts is the next change.
     - ``start``, ss_n40C_1v62, 0.1 and 10 mA (waveforms): bias good 0.82 us after EN, the pass
       device conducts 0.7 us later with VRS at 0.45 to 0.5 V.
     - open, listed with D2 (warm_wake)
   * - D6
     - The model's yield is blind to the start residue, the search error and load regulation.
     - medium
     - Not done in this build. The model's trim search still takes a typed comparator memory.
     - None.
     - open, listed (model_start_terms)
   * - D7
     - Supply power-up with EN tied to VIN and RST_N released once VIN is in range: VOUT peaked at
       1.37 V (tt) and 1.59 V (ss) before the start had finished.
     - medium
     - None in the circuits. The gate stays held through the ramp and the search, by HOLD (set
       from RST_N alone by the logic's decode) and by bias good. The peak comes after the gate's
       release at the end of the search, from the light-load soft enable of D2, whose cure is the
       soft enable's.
     - ``powerup`` (10 us ramp) at no load, 0.1 and 10 mA: VOUT's peak until the gate's release
       (hold_peak_v) is 9.7, 4.6 and 0.3 mV at tt_27C_1v80, 4.1, 2.1 and 0.1 mV at ss_n40C_1v62,
       and 585, 340 and 9 mV at ff_105C_1v98, from the pass device's leakage. The peak up to
       READY (vout_peak_v) is 1.397, 1.397 and 1.227 V at tt, 1.517, 1.590 and 1.200 V at ss, and
       1.264, 1.289 and 1.194 V at ff. READY comes 12.75 us after RST_N at every corner and load.
       VOUT's error in the final window, where it is flat: -0.49 % at tt and 10 mA, -0.29 and
       -0.46 % at ss and 0.1 and 10 mA, and -0.25, -0.35 and -0.55 % at ff; the windows at tt
       with no load and 0.1 mA and at ss with no load still drift (1.5, -8.7 and -5.9 mV), so
       no error is printed there.
       ``powerup --at aon=1`` (EN from an always-on rail) at no load: hold_peak_v 9.2, 3.9 and
       584 mV at tt, ss and ff. ``powerup --at tramp=1e-4`` (100 us ramp) at ff_105C_1v98 and no
       load: 749 mV. ``powerup --at tramp=1e-6`` at ss_n40C_1v62 and no load: 4.5 mV.
       ``powerup --at trst=8.2e-6`` at ff_105C_1v98 (RST_N released as VIN passes 1.62 V on
       its way to 1.98 V): hold_peak_v 286 and 164 mV at no load and 0.1 mA, the same peaks up
       to READY and the same final errors as with the release after the ramp.
       ``start`` at 0.1 mA: cold-start peak_mv 187, 394 and 93 mV at tt, ss and ff, the same
       overshoot. ``make logic-powerup``: powerup_failures = 0 over eight random flop states.
     - hold closed (powerup_hold_peak); the peak up to READY open, listed (powerup_peak) with D2
   * - D3
     - The search ends codes below the regulated null: at ff_105C_1v98 and 0.1 mA codes 12, 13
       and 14 give 1.1959, 1.1972 and 1.1986 V, and the search found 12.
     - high
     - HALF's unit moved to ITN, so each trial is centred; the search takes three clock cycles a
       bit, so Q is read 0.75 us after EQ falls instead of 0.25 us; M6 diode-connected while CAL
       and EQ are both high. The ``trim_check`` bench and the ``search_error`` row (at most 1 LSB
       either way) cover it.
     - ``trim_check`` as found: searched 12, 11 and 12 against nulls of 15.52, 15.73 and 15.08,
       errors -3.52, -4.73 and -3.08 LSB at tt, ss and ff. HALF on ITN and the diode with two
       cycles a bit: 14 at tt and ff (-1.52 and -1.08 LSB). With three cycles a bit: 15 at each
       corner, -0.52, -0.73 and -0.08 LSB. ``trim_check --samples 8``, ss_n40C_1v62: -1.71,
       -1.24, -0.80, -1.12, -0.73, -1.24, -0.93 and -2.32 LSB, so five samples miss 1 LSB, every
       error below the null. At tt_27C_1v80: -0.33, -1.48, -0.76, -1.54, -0.04, -0.31, -0.89
       and -0.45 LSB, two samples beyond 1 LSB. At ff_105C_1v98: -0.69, -0.55, -0.39, -0.43, -0.19, -0.36, -0.61
       and -0.27 LSB (samples 3 and 4 rerun by hand from their run folders with VFILT's nodeset
       added, sample 4 also with the present walk, after the first version met VOUT at VIN at a
       far code). ``a1_cmp``: a positive residual of 0.05 to 0.25 LSB still reads as
       zero at the three-cycle read at tt, ss and ff. ``function``, tt_27C_1v80: code 15 and
       +0.798 % at 0.1 mA in the 22 to 24 us window, where VOUT is still falling from the light-load
       soft enable (D2); a longer copy of the deck reads -0.04 % at 62 to 64 us and -0.21 % at
       10 mA. ``function`` at ss and ff: code 15, 0.247 and 0.221 % (were 0.464 and 0.555 %).
       The search is back at two cycles a bit, as the specification's calibration asks, with
       HALF on ITN and the diode kept: ``trim_check`` reads 14, 12 and 14 against nulls of 15.52,
       15.73 and 15.08 (-1.52, -3.73 and -1.07 LSB) at tt, ss and ff.
       The latch with the held reference of G1 brings the nominal corners within 0.52 LSB of A1's
       own null.
     - nominal closed (G1); the samples open, listed (search_error_mismatch)
   * - D4
     - Load regulation is ten times its budget.
     - high
     - None in this change. The first stage's 37 dB sets it, and the trim does not move it.
     - ``trim_check``, load regulation at the searched code from 0.1 to 10 mA: -0.173, -0.191
       and -0.209 % at tt, ss and ff against 0.10 %, and -0.17 to -0.60 % over the 8 samples at
       ss_n40C_1v62. With the cascoded first stage of G2: -0.004 to -0.021 % over the 24 samples
       of ``function``.
     - closed (G2)
   * - E3
     - Diode-connecting M6 during EQ would undo the park phase, since the hold before bias good
       also drives A1's EQ.
     - high
     - A1 closes the diode switch only while CAL and EQ are both high and shorts ITP to ITN only
       while EQ is high and CAL low. The core drives A1's EQ with EQ or (not bias good and not
       CAL), so the hold at a wake (CAL low) shorts ITP to ITN as before, and the hold at a cold
       start does neither.
     - A copy of the ``start`` deck with A1's gates saved, 0.1 mA, extracted, at tt, ss and ff:
       the diode gate stays below 7, 4 and 21 mV through the cold start's hold, pulses to VIN in
       the search's EQ windows, and stays below 17, 10 and 19 mV through the power-down and the
       warm wake, while the ITP-ITN short closes in the wake's hold. VOUT still peaks at 1.457,
       1.604 and 1.325 V after the wake, which is D2. Not run with no load.
     - closed in the gating; the wake's overshoot stays under D2
   * - D1
     - A2 holds VOUT on an off-target VFILT, and a second state sits at VIN. With VOUT and VFILT
       started together off target in the regulated state, VOUT follows VFILT as it relaxes, and at
       ff_105C_1v98 it stays at VIN.
     - high
     - A slow-error detector (``ldo_watch``) on four divider taps. Once VOUT has stayed outside 2 %
       for 2 us it presets VFILT to VOUT and disables A2, and it lets go when VOUT enters 1 %.
       A1 alone pulls the gate to VIN, so the state at VIN is left even though A2 still sinks
       18 uA with both inputs near VIN (A2's own rule stays open).
     - ``recover`` at 0.6, 1.4, 1.6 V and VIN - 20 mV, no load and 0.1 mA, three corners. Before:
       22 of 24 runs never came back within 40 us, and ff_105C_1v98 from 0.6 V read 11.6 us (no
       load) and 26.5 us (0.1 mA). After: every run comes back, 4.66 to 10.28 us with no load
       (limit 20) and 2.45 to 4.54 us at 0.1 mA from the high starts (limit 5). From 0.6 V at
       0.1 mA it takes 6.82, 7.36 and 6.08 us at tt, ss and ff, from A1's wind-up. With the soft
       enable's 40 kOhm preset the override now presets VFILT through a switch of its own. The
       whole run then reads 5.30 to 10.1 us with no load, 2.39 to 4.44 us at 0.1 mA from 1.4 V and
       above, and 7.70, 8.64 and 6.65 us from 0.6 V at tt, ss and ff.
     - open at 0.1 mA from 0.6 V, listed (recover_light)
   * - E1
     - A window on VOUT's amplitude cannot both pass a load step and clear a slow error.
     - high
     - The detector acts on time (a 2.9 us RC delay tripping at 2.0 us) and draws 0.78 uA. It
       releases at 1 % rather than 0.5 %, because with VFILT preset the core runs a relaxation
       cycle (161 mV at tt_27C_1v80 with no load) that never stays inside 0.5 %. A2's pull from a
       1 % VFILT error stays below I6.
     - ``loadstep``, three corners, with the detector: undershoot 46.4, 57.3 and 31.7 mV and
       overshoot 57.6, 63.6 and 44.9 mV at tt, ss and ff (46.1 and 57.4 mV at tt, 56.7 and
       63.5 mV at ss before). At ss_n40C_1v62 the low 2 % comparator never reports outside. ``loop``
       at tt_27C_1v80: 32.7 deg with no load and 58.1 deg at 0.1 mA (33.3 and 57.8 before).
       ``iq`` at tt_27C_1v80: see the quiescent row.
     - closed

Review of the build with the slow-error detector
------------------------------------------------

This reading took the whole build with the slow-error detector (findings G1 to G7, and H1 to H5
from one reading of the plan's fourth revision). The rows below are those of the calibration
comparator, A1's first stage, the sign-off's CPU time and the design notes; G3 to G5 and H1 to H4
belong to the warm wake and are not built yet. Runs are ``signoff sim signoff/birate-ldo.toml
BENCH`` at the corners of each row, with ldo_a1, ldo_a2, ldo_filter and ldo_trimdac extracted and
the other blocks as schematics, on the tree with both the held-reference latch and the cascoded
first stage unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 26 30 12

   * - #
     - Failing case
     - Severity
     - Fix
     - Run and result
     - Status
   * - G1
     - The calibration comparator decides at a fixed CMP level (1.1 to 1.29 V) while M6's diode
       connection leaves CMP near 0.53 V, so the search ends -1.52, -3.73 and -1.07 LSB off at tt,
       ss and ff and -1.97 to -7.43 LSB over 8 samples at ss.
     - high
     - ``ldo_latch`` samples CMP on 0.25 pF while CAL and EQ are both high and decides on CMP's
       departure from that level (lvt pfet StrongARM, precharged low). The switches' charge is a
       fixed offset of +0.016 to +0.064 LSB. The search error is now taken against A1's own null
       (VFB = VRS), since the divider's ratio error, up to 0.13 % in one sample, is a term of the
       accuracy table of its own and the search cannot see it.
     - ``a1_cmp`` with A1 as it was: resolution 2, 2 and none before, 0.05, 0.02 and 0.1 LSB after
       at tt, ss and ff. With the cascoded first stage: 0.25 LSB at each corner (row limit 0.25).
       ``function`` with A1 as it was, 24 samples: search error -0.45 to +1.21 LSB (two over
       0.75 at ff). With the cascoded first stage: -0.52, -0.52 and -0.50 LSB at the nominal
       corners and -0.83 to +0.46 LSB over the samples, two outside 0.75 (tt sample 1, ss
       sample 3).
     - search_error met; the samples open, listed (search_error_mismatch)
   * - G2
     - A1's first stage gives 43 dB, set by the input pair's own output resistance, so load
       regulation reaches -0.17 to -0.21 % and -0.60 % in one sample at ss.
     - high
     - Cascodes on the input pair (pfet lvt, gate one diode below the tail, pair and cascodes in a
       well on VIN), longer mirror and mirror cascodes, M6 at w = 48, Cc 2.8 pF; A1 redrawn,
       DRC and LVS clean in its own configuration, 20618 um2.
     - ``a1_gain``: 70.8, 70.0 and 63.3 dB at 0.1 mA and 70.8, 67.1 and 67.5 dB at 10 mA at tt, ss
       and ff (43.7, 43.2 and 42.5 dB before); 4 samples at ss: 69.3 to 70.8 dB at 0.1 mA, 50.1
       to 68.9 dB at 10 mA. ``function``, 24 samples: load regulation -0.004 to -0.021 % (-0.14
       to -0.79 % before), accuracy 0.008 to 0.086 % in 23 samples, one unmeasured. Loop, load
       step, cold start, quiescent current: see the README. The warm wake is slower at every
       corner (2.43 to 4.96 us against 1.32 to 3.22 us).
     - first_stage_gain met; the samples at 10 mA open, listed (first_stage_gain_mismatch), with
       the DAC's steering switches; the wake's regression open (warm_wake)
   * - G6
     - CI is near its limit on a smaller machine: 2011 s on 8 cores, about 237 run-minutes.
     - medium
     - ``.ci/run`` prints its CPU time. ``trim_check`` is folded into the function bench, the
       start bench carries both leak cases in one run, the recover, powerup and wake-step runs
       end with their windows, the function bench stops its clock after READY and uses kit
       transmission gates, and the long transients take steps of up to 10 ns.
     - The whole ``.ci/run`` of this build: see the README.
     - see the README
   * - G7
     - A merge left a conflict marker and a paragraph of the other side in the design notes.
     - low
     - The marker is gone and the paragraph is back in the entry on HALF's side.
     - ``git grep`` for conflict markers finds none.
     - closed
   * - H5
     - 30 minutes on 8 cores is not two hours on 2.
     - medium
     - As G6. The CPU time is printed from bash's ``times`` at the end of ``.ci/run``.
     - The whole ``.ci/run``: see the README.
     - see the README
