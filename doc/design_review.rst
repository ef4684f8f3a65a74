Design review
=============

The plan was reviewed before design work by readers who had only the requirements and the plan,
and a second reading added five cases. Each row gives the failing case, its severity, what was done
about it, and the run that covers it with its corner, figure and result. Runs are ``signoff sim
signoff/birate-ldo.toml BENCH --corner CORNER`` on the schematic netlist unless the row says
otherwise. ``make review`` repeats them. Only the typical corner has been worked so far; the corner
runs listed come from the whole ``signoff run``.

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
     - ``a1_cmp``, tt_27C_1v80: after a -8 LSB trial, +0.05 LSB is read wrong at 0.5 and 1 us, +0.1 LSB wrong at 0.5 us and right at 1 us, +0.25 LSB right at both. After a +8 LSB trial, -0.05 LSB is wrong at both, -0.1 and -0.25 LSB right. cmp_ok = 0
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
     - None yet. The drawn core (A1, A2, filter, DAC) is to get a configuration of kind analog
       that runs ``loadstep`` and ``loop`` on the extracted netlist with the pass device and the
       output capacitor added back.
     - not run, no layout yet
     - open, listed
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
