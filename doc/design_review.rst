Design review
=============

The plan was read against the specification before any circuit was drawn, and
each fault below was shown with a failing case. Figures in the "case" column are
hand estimates from that reading. The "covered by" column names the run that
checks the fix; where that run belongs to a later part of the work, it says so.
R11 to R21 and M6 to M8 come from the review of the first cut and of the plan's
changes that followed it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - A stop gated by a latch that closes at the reference edge misses a hit
       156 ps before the edge (bin 0), which then reads overflow.
     - serious
     - Every rising reference edge is a stop. The capture flop is cleared
       after each stop, and valid is q0.
     - top: the bin 0 hit and the hit at the stop edge, every corner
   * - R2
     - The start passes a locked unit while the stop passed plain gates, so
       the start offset moved to about -156 ps at slow_cold.
     - serious
     - One delay_unit on vcn and vcp in the stop path, and both paths built
       from the same flop and buffers with equal loads.
     - top prints start_offset_ps at every corner
   * - R3
     - The model agreement row compared two numbers both solved for 10 ns, so
       a delay table off by two still agreed.
     - serious
     - The model's bin is taken at the control voltages that the transistor
       trim finds, and compared with the transistor bin there.
     - model_agreement on the model bench at every corner, the test with a
       delay table scaled by two in tests/test_model.py, and the planted
       fault core_unit_size (one core unit with narrow pMOS starve devices)
   * - R4
     - At the pump floor tap 32 never switches, so a delay measure fails.
     - serious
     - A fixed 40 ns window. The window length is printed as a lower bound
       when tap 32 has not switched.
     - range: slowest_ns at every corner and both temperature ends
   * - R5
     - A replica inverter with its input tied to its output no longer tracks
       vcp at slow_cold, where Vtn + abs(Vtp) is close to 1.62 V.
     - serious
     - A replica of the switching state (starve and switch of each type, in
       series), held at 0.55 vdd by an OTA with an NMOS input pair.
     - range, startup, ota and top at slow_cold
   * - R6
     - A bare replica node gives the bias loop a gain of 15 or more and no
       phase margin with 0.5 to 0.7 pF on vcp.
     - serious
     - A low-impedance replica node that keeps its balance point, and
       compensation designed on the whole loop with the real vcp load.
     - ota: pm_deg at every corner, loop broken at the OTA output
   * - R7
     - A 5 MHz Miller OTA slews vcp too slowly to settle within 200 ns.
     - serious
     - Unity-gain frequency of at least 15 MHz and slew of at least 15 V/us
       within 35 uA.
     - startup: settle_ns from either rail, every corner
   * - R8
     - After a 250 ns reference gap the loop can relock at two periods.
     - serious
     - loop_ctrl restarts the counted hold when dn has been held for about
       40 ns (a timer on a copy of ibias and a MIM capacitor), or on a slip
       (R19, R21).
     - ``make run-gaps``: the 250 ns gap restarts the loop through the loss
       timer and it relocks at one period (doc/loop_runs.md)
   * - R9
     - The extracted core and a chain with estimated wires see different tap
       loads, and each fF moves the bin by 4 to 6 %.
     - serious
     - One slice builds both lines, and the chain takes the extracted slice
       once it is drawn.
     - range prints each line's unit delay; bin_mean in top
   * - R10
     - One run per row and condition does not fit the CI time, and the top
       run came near the tool's 30 minute limit.
     - serious
     - Model runs use the core alone, the loop locks within 0.7 us, the top
       bench sets its own run limit, faults aim at their shortest rows.
     - CPU time of each bench at typical, in the README
   * - M1
     - Full-size replicas draw 30 to 46 uA each.
     - minor
     - The plan's quarter-size replica cannot be built at equal lengths,
       because the unit's NMOS switch is at minimum width. One full-size
       replica is used and its current is counted in the power budget.
     - power in top
   * - M2
     - A mask gate in the reference path alone adds 60 to 100 ps of phase
       error at slow_cold.
     - minor
     - The mask holds the PFD's reference-side flop in reset. No gate sits
       in one PFD path only.
     - phase_error in top
   * - M3
     - Each nA of leakage on vcn shifts the lock by about 1 ps at fast_hot.
     - minor
     - A long reset switch (L = 2 um) and pump switches that are held off by
       their gate-source voltage.
     - phase_error at fast_hot in top
   * - M4
     - A hit inside a latch's aperture can leave it metastable.
     - minor
     - Every latch is clocked each period, and an edge hit must read bin 0 or
       no hit with at most one bubble.
     - top: the hit at the stop edge
   * - M5
     - At 10 Mhit/s the first-hit rule bows the code density by about
       0.1 LSB of INL.
     - minor
     - The model keeps only the first hit after each re-arm.
     - the pile-up tests in tests/test_model.py (10 Mhit/s, and the same
       with the sign swapped, which must fail), and the dnl and inl rows
   * - R11
     - The loop could start with vcn far below vdd (after a pump-down, at
       power-up with en high, or with en raised early), because the reset
       switch needed about 1 us to refill the loop capacitor.
     - serious
     - run is held low for 16 counted reference periods after en, after
       every restart and after the power-on reset. The reset switch is
       W 4 um, L 0.5 um (about 95 uA at slow_cold, about 50 pA of leakage at
       fast_hot).
     - ``make run-powerup``: vcn at 0 V, vcp at vdd and en high at power-up,
       every locked corner (locked at 0.50, 0.82 and 0.41 us, every test hit
       right, doc/loop_runs.md)
   * - R12
     - While run was low the stop path was held too, so the latches kept the
       last code, valid included.
     - serious
     - The replica flop is cleared by the stop alone; only the capture flop
       is held while run is low. The latches read an empty line.
     - top: the code read while en is low (test hit ``enlow``)
   * - R13
     - ota, startup and noise took vcn from a typed-in table, up to a third
       of the real replica current off at some corners.
     - serious
     - benches/lock_point.inc trims a 32-unit DLL chain to one period in the
       deck; the benches run at that point and above it.
     - ota, startup and noise at every corner
   * - R14
     - The extracted core's taps couple to the stop tree, and the start path
       carried a typed estimate of the tree.
     - serious once drawn
     - The stop tree is shielded from the taps inside the slice, and the start
       net carries a drawn copy of the tree.
     - range (TDC unit against DLL unit, extracted), bin_mean and the function
       rows, extracted
   * - R15
     - CI's CPU time depended on the machine and did not fit 2 cores.
     - serious
     - Extra pump current before lock only, a 16-period hold, a shorter
       schedule, the core's latch row in a deck of its own, operating-point
       guesses in the benches that find the lock point, and the CPU time of
       each bench in the README from the landing's own run.
     - the README's CPU table
   * - R16
     - The bias loop oscillated at fs, 1.8 V, 27 C.
     - serious
     - Cascode compensation into the OTA's load mirror, a degenerated input
       pair, and a start-up pull-down that is off at every lock point. The
       ota bench gives 79 to 90 degrees over the locked and crossed corners.
     - signoff/bias_crossed.toml (ota at sf and fs, in CI),
       ``make crossed-bias`` (doc/crossed_corners.md), and
       ``make run-sf-fs`` (top at sf and fs: both lock and read every test
       hit right, doc/loop_runs.md)
   * - R17
     - At sf the loop was still settling inside the phase window, and vcp
       left its rail with a step in the delay.
     - serious
     - The restart at sf came from a dip of run at the count of 32, which
       cleared the first-comparison latches (doc/failures/run-dip-at-count-32.md).
       run is now a latch. The phase window is the last 50 ns of the power
       window, after slow_cold has settled. The step is smaller but still
       there: the OTA slews vcp up at about 11.5 V/us at sf (waveforms of top
       at sf on commit 11809b9), and the chain peaks at 1.30 periods at
       0.35 us before it settles (signoff/pending).
     - phase_error at every corner; ``make run-sf-fs`` (sf locked at 0.40 us
       with 16 ps)
   * - R18
     - A loss rule on tap 0 edges fired in every hold, and a counter clocked
       by the reference froze when the reference stopped.
     - serious
     - The loss timer runs on a copy of ibias and a MIM capacitor while dn is
       high, so it depends on neither the reference nor vcn.
     - top at every corner (no restart); ``make run-gaps`` (the 250 ns gap
       restarts the loop 42 to 65 ns in)
   * - R19
     - The hold covered neither power-up nor vcp.
     - serious
     - A power-on reset clears the counter; an up-led first comparison after
       release, or tap 23 reading low at two tap 0 edges in a row once the
       chain has reached the near window, restarts the hold.
     - ``make run-powerup``
   * - R20
     - A shield drawn in the core but not in the slice loaded only the core's
       taps.
     - serious once drawn
     - Shield and clock stub are drawn inside tdc_slice, which both lines use.
     - range: TDC unit within 1.5 % of the DLL unit, extracted
   * - R21
     - A fast loop turns one missing reference edge into a two-period lock.
     - serious
     - The locked pump current is unchanged (loop gain about 0.12 to 0.26 a
       cycle); three times that current flows only between release and the
       first up-led comparison, for at most 16 periods. A slip needs two low
       readings of tap 23 in a row, so one missing edge does not restart the
       loop.
     - ``make run-gaps``: one missing edge stretches the chain to 1.13 to
       1.20 periods and the loop rides through it; two and three missing
       edges that pass about 1.4 periods restart it, and every event ends
       locked at one period
   * - C1
     - vcn and vcp are offered to other channels with no load limit. Eight
       more 18-unit lines add about 1.8 pF on vcp, which lowers the bias
       loop's output pole and its phase margin, slows its settling, and
       lowers the DLL loop gain through vcn.
     - serious
     - The port table states at most 1 pF on vcn and 2 pF on vcp. The ota and
       startup benches run with and without it.
     - ota and startup at every corner; ``make run-load`` (top with the load:
       locked at 0.67, 0.72 and 0.64 us, every test hit right)
   * - M6
     - No test hit fell in the clear after a stop or as the second hit of a
       period.
     - minor
     - Both are test hits of top: the first must be lost or read as overflow,
       the second must leave the first hit's code.
     - top: test hits ``clear`` and ``double``
   * - M7
     - vcp sits near the OTA's output floor at slow_cold.
     - minor
     - top prints vcp at lock at every corner; the ota bench prints its margin
       above the output sink's saturation.
     - top (vcp_lock_v) and ota (vcp_margin_mv)
   * - M8
     - At power-up the code holds random states until the stop path is
       biased.
     - minor
     - A ``ready`` output, which rises as R22 sets; the logic counts only
       while it is high.
     - top prints ready_us
   * - R22
     - With the largest load, ready (a count of 48) rose with the chain 0.8
       to 1.2 ns short; bin 15 read overflow.
     - serious
     - ready needs 16 readings in a row inside a one-unit window.
     - ``make run-ready``; ready_locked on top
   * - R24
     - One transistor sample of six read 0.40 LSB whole-bin DNL; lines drawn
       from the samples' spreads went over 0.3 in 18 of 30.
     - serious
     - Unit first-stage switch and latch input NMOS widened to 0.8 um.
     - dnl_drawn and dnl, model bench
