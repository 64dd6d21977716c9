Metquad design review
=====================

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working cases by hand. A second reading of the plan added
five cases, S1 to S5. Each finding below gives the failing case, how much it
matters, what was done, and the bench or test that shows it now. Figures named
in the last column are printed by those benches at every corner. Figures in the
table are schematic figures from the sign-off run A named in the README, except
where a row says they come from development runs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - Id
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Excess phase of the z mirrors and the x1 node raises Q. At tt, code 8,
       the loop without compensation gave Q = 8 to 17 in development runs of
       the filter core.
     - Blocks q_code8 and loop_damping.
     - A res_high_po lead in series with each capacitor (150 Ohm on C2, four
       such units on C3), and a PMOS z mirror narrowed to 8 um. The lead is
       right at code 8 and tt only, so Q still moves with code and corner
       (Q(8) from 1.2 to 8.1 over the corners). Two triode leads meant to track
       the code were tried and dropped. Open.
     - ``ac`` bench: q_code0, q_code8, q_code15 at every corner; ``make
       sweep``.
   * - R2
     - f0 at code 15 falls below 100 MHz at ss_1v71_105 with cap high and
       3 sigma of mismatch, once parasitics are counted.
     - Blocks f0_code15.
     - Capacitors are sized on node totals with f0(15) near 230 MHz at tt,
       which leaves 105 MHz at ss_1v71_0 at 3 sigma of mismatch.
     - ``ac`` bench: f0_code15_mhz, 16 samples a corner.
   * - R3
     - Body effect removes the headroom of the conveyor stacks at ss_1v71_0.
     - Blocks every row at ss_1v71_0.
     - Loop and x-stage bodies are tied to their sources, and vcm sits at
       0.47 vdda, where the loop source and sink have about equal margin. The
       loop gates are pulled to y, not to a rail, in power-down, because a rail
       would forward-bias the source-tied wells. At code 15 the loop source
       still leaves saturation at ss_1v71_0.
     - ``ac`` bench: vds_margin_code0_mv, vds_margin_code8_mv and
       vds_margin_code15_mv with the tightest device named.
   * - R4
     - At f0, x1 and x3 carry Q times the band-pass current, about twice I0
       at code 8, and conveyor 3 sets the THD.
     - Risks thd_code8.
     - The x stage was balanced (NMOS 6 um, PMOS 64 um) after unequal n and p
       transconductance gave a second harmonic of -23 dBc, and the PMOS z
       mirror made faster. THD is still -23.5 to -35.3 dBc. Open.
     - ``thd`` bench: x3_peak_over_i03 and thd_bp_code8_db.
   * - R5
     - The x2 and x3 return current into vcm, and vcm recovery after a supply
       ramp.
     - Risks q_code8 and wakeup_code8.
     - vret has 100 pF of MOS decap split between the rails and, in active
       mode, a class-AB follower from vcm (see S1). In power-down vcm and vret
       are pulled to vssa, because the conveyors' low-Vt leakage (about 30 uA
       at ff_1v89_105) would otherwise drain them slowly through the decap; a
       3 kOhm copy of the divider restores vcm during the fast-start pulse.
     - ``ac`` bench, ``wakeup`` bench from a supply ramp, ``vret`` bench.
   * - R6
     - gm_in's gate wakes through its bias resistor, 380 to 560 ns.
     - Blocks wakeup_code8.
     - The gate stays on a replica of the input device until about 80 ns after
       the fast-start pulse ends, the boost ratio is set by device counts, and
       the sink is mirrored from the same bias. Wake-up is 76 to 185 ns.
     - ``wakeup`` bench at every corner.
   * - R7
     - Benches at f0 had no source for f0.
     - Risks selectivity, falsifies thd and noise.
     - ``thd``, ``noise``, ``wakeup`` and ``system`` run AC on the same
       netlist first and take the highest peak.
     - f0_used_mhz printed by each of them.
   * - R8
     - f0, Q and noise must be extracted figures.
     - Blocks f0_code15 and q_code8 as specified.
     - Not built yet: the core is not drawn.
     - Listed in ``signoff/pending``.
   * - S1
     - vret is only a capacitor at DC, so a gm_in offset current returning
       through x3 moves vret and both capacitor nodes until the mirrors
       collapse.
     - Blocks every row once mismatch is included.
     - A pd-gated class-AB follower drives vret from vcm in active mode.
     - ``vret`` bench, vret_shift_mv for plus and minus 17 uA.
   * - S2
     - A fixed I01 leaves conveyor 1's poles still while f0 moves, so the lag
       at f0 depends on code.
     - Risks q_code8, makes Q move with code.
     - I01 = I02 = I03, all from the code. Q still moves with code through
       the fixed lead resistors (R1).
     - ``ac`` bench, q_code0 against the code-8 window, a row of the
       project.
   * - S3
     - Wake-up was run after 1 us of power-down, long before held nodes
       settle.
     - Risks wakeup_code8.
     - The ``wakeup`` bench also starts from the settled power-down
       operating point and reports the slower of the two. Since power-down
       now takes vcm and vret to vssa, the settled state no longer depends on
       how long power-down lasted.
     - ``wakeup`` bench: t_wake_ramp_ns, t_wake_settled_ns.
   * - S4
     - Encoder slack can pass with the comparator-to-register path
       untimed.
     - Blocks flow_setup once the flow exists.
     - Not built yet. The rule for the flow is kept with its pending row.
     - Listed in ``signoff/pending``.
   * - S5
     - Q read from an AC run can pass an oscillating filter.
     - Blocks loop_damping.
     - The ``ac`` bench kicks the filter at code 15 and withholds q_code15
       unless the ringing decays.
     - ``ac`` bench: q_ring_code15, the project row loop_ring, and the
       tests of ``meas/ac.tcl``.
