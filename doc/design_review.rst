Design review
=============

The plan was read against the specification before any circuit was drawn, and
each fault below was shown with a failing case. Figures in the "case" column are
hand estimates from that reading. The "covered by" column names the run that
checks the fix; where that run belongs to a later part of the work, it says so.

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
     - model_agreement and a model test with a doubled delay table (model
       work, still to come)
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
     - loop_ctrl restarts the enable sequence when the reference is lost.
     - reference-gap make target (not built in this cut; on the pending list)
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
     - a model test at a known rate (model work, still to come)
   * - C1
     - vcn and vcp are offered to other channels with no load limit. Eight
       more 18-unit lines add about 1.8 pF on vcp, which lowers the bias
       loop's output pole and its phase margin, slows its settling, and
       lowers the DLL loop gain through vcn.
     - serious
     - The port table states a maximum external load (2 pF on vcp, 1 pF on
       vcn). The ota and startup benches run with and without it.
     - ota and startup print their figures for both loads; top with the
       maximum load is on the pending list
