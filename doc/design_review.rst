Metquad design review
=====================

The plan was reviewed before any circuit was drawn, by reading it against the
specification and working cases by hand. A second reading of the plan added
five cases, S1 to S5. The first cut was then measured over five corners and the
plan read once more, which added R9 to R22. Each finding below gives the failing
case, how much it matters, what was done, and the bench or test that shows it
now. Figures named in the last column are printed by those benches at every
corner. Figures in rows R1 to S5 are schematic figures of the first cut (its
sign-off run of 2026-12-24); figures in rows R9 to R22 are from run B of the
README, with the core drawn and extracted, unless a row says otherwise. Rows
R29 and R30 take their figures from ``make crossings`` and from development
runs of the ``ring`` bench (2026-12-25).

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
     - The core is drawn by ``make layout``; the analog configuration checks
       its DRC and LVS and holds core_f0_code15 on the extracted core, and the
       models configuration simulates every filter row on it. The schematic
       figures come from ``make tb VIEW=sch``.
     - ``signoff/fcore.toml``; the ``[[cell]]`` entry of ``fcore`` in the
       models configuration.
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
     - th is captured on the rising edge after the one that made it and gets
       input delays of the slowest one-LSB (0.41 ns, ss_1v71_105) and fastest
       (0.18 ns, ff_1v89_105) comparator clock-to-output of ``make
       comp-delay``. The flow fails when any th input starts no constrained
       path, and reads module enc6 alone.
     - ``flow`` bench: setup_slack_ns, hold_slack_ns, route_violations.
   * - S5
     - Q read from an AC run can pass an oscillating filter.
     - Blocks loop_damping.
     - The ``ac`` bench kicks the filter at code 15 and withholds q_code15
       unless the ringing decays.
     - ``ac`` bench: q_ring_code15, the project row loop_ring, and the
       tests of ``meas/ac.tcl``.
   * - R9
     - At ff_1v89_105 the loop holds a limit cycle after a kick at low codes while
       the AC sweep still shows a peak, so an AC Q proves nothing.
     - Blocks loop stability.
     - Every code is kicked at every corner and the largest ring-down Q is
       reported, withheld if any code does not decay. Low codes still hold
       an oscillation after a kick, codes 0 to 4 at ff_1v89_105 and code 0
       at typical among them. Open.
     - ``ring`` bench: q_ring_worst (row loop_damping_codes) and
       q_ring_code0 to 15; ``ac`` bench: loop_damping at code 15.
   * - R10
     - Q is the small difference of the conveyors' lag and the fixed leads,
       which follow neither code nor corner.
     - Blocks q_code8 and q_code0.
     - The x-stage current, the smallest Vds - Vdsat and each conveyor's lag
       are printed and held by project rows. A servo-biased conveyor with
       tracking triode leads held the x current within 13% of I0 and Q near 2
       at four corners, but not at ff_1v89_105, where the low-Vt PMOS mirrors
       cannot be kept out of triode; it was not kept (design notes, q_code8
       attempts 7 to 9). Open.
     - ``ac`` bench: x_low_over_i0, x_high_over_i0, vds_margin_mv, Q at codes
       0, 8 and 15; ``conveyor`` bench: lag_worst_deg; ``make sweep``.
   * - R11
     - Q at code 8 with 16 samples at tt spans 1.47 to 2.88.
     - Blocks q_code8 at tt.
     - Follows R10. Open.
     - q_code8 with 16 samples at every corner.
   * - R12
     - THD comes from the core at speed and follows each conveyor's signal
       over its bias.
     - Blocks thd_code8.
     - Conveyor 1 is two cores at twice I0. Open.
     - ``thd`` bench: thd_bp_code8_db and x1, x2 and x3 peak current over
       I0.
   * - R13
     - The f0 spread sizes the capacitors at the starved corner, so the other
       corners run fast.
     - Drives R10 and R12.
     - Follows R10: the landed core keeps the first cut's bias. Open.
     - ``ac`` bench f0 at five corners; ``make sweep``.
   * - R14
     - The capacitors must be sized at the slowest corner after the fix.
     - Blocks f0_code15.
     - f0_code15 is held with 16 samples at all five corners.
     - ``ac`` bench, f0_code15_mhz.
   * - R15
     - Loop and x devices cannot be matched in Vds within 1.71 V.
     - Rule 1 had no buildable means.
     - A replica x stage servoing the loop source was built and measured
       (0.87 to 1.00 of I0 at tt, ss and fs, development runs) but not kept
       with the rest of that design (R10). The landed core prints its x
       current: 0.42 to 2.37 of I0.
     - ``ac`` bench: x_low_over_i0 and x_high_over_i0 (project rows).
   * - R16
     - A triode lead at the capacitor top plate has no headroom.
     - Blocks q_code8 if the lead cannot be biased.
     - NMOS leads at the ground return (gate from an I0 replica) and PMOS
       leads to vdda (gate from a mirror replica) were built; neither tracked
       ff_1v89_105. The landed core keeps the res_high_po leads. Open.
     - Q at codes 0, 8 and 15 at every corner.
   * - R17
     - The Q window was spent twice, and a trim plate cannot pass LVS against
       an array of equal units.
     - Blocks q_code8, extracted.
     - C2 and C3 are nine and two equal 10.2 um MIM units in common
       centroid, with no trim plate. On the extracted core the MIM and wiring
       give 2200 and 582 fF, a ratio of 3.78 before device charge; the ratio
       is not yet retuned, which is part of q_code8.
     - The drawn core's LVS in ``signoff/fcore.toml``; ``op`` bench:
       c2_node_ff, c3_node_ff and c2_over_c3.
   * - R18
     - Power at code 15 passes 6 mW with the x stages at I0.
     - Blocks active_power.
     - The spare copies of the notch port are gone.
     - ``power`` bench, p_code15_mw.
   * - R19
     - The loop also oscillates at codes 2 to 4 at ff_1v89_105.
     - Blocks loop_damping_codes.
     - As R9. Open.
     - ``ring`` bench at every corner.
   * - R20
     - f0 at code 15 collapses at fs_1v71_0.
     - Blocks f0_code15 at a corner that the first limits did not name.
     - fs_1v71_0 is a corner of the limits. vret sat 0.12 V below vcm there
       because its follower shifts by a PMOS Vsg and an NMOS Vgs; an OTA now
       servoes a replica of the output pair onto vcm. f0(15) at fs_1v71_0 is
       103 MHz at 3 sigma of 16 samples. The other crossings are run outside
       CI; two misses there are listed.
     - Every row at fs_1v71_0; ``vret`` bench, vret_trim_kick (the servo's
       ring-down); ``make crossings`` into ``results/crossings.csv``.
   * - R21
     - The flash comparator's offset is three times its budget.
     - The ADC's codes are not monotonic.
     - The comparator is two resistively loaded stages ahead of the latch,
       averaged with its neighbours, on 1.8 V devices only. Offset at 3 sigma
       is -2.51 to +2.01 mV at tt_1v80_27 (16 samples), still above LSB/3.
       DNL 0.29 LSB and INL 1.34 LSB at tt. Open.
     - ``adc_comp`` bench, offset_mv with 16 samples at tt_1v80_27 and
       ss_1v71_0; DNL and INL in ``results/``.
   * - R22
     - LP and HP tied give a notch of 2.4 dB.
     - Misses the stretch row notch_depth.
     - The ``notch`` bench ties LP and HP, as the specification defines the
       notch. Follows R10. Open.
     - ``notch`` bench, depth_db (stretch row).
   * - R29
     - At ff_1v89_105 with high R and C, Q(8) falls and input noise reaches
       22.6 nV/rtHz (schematic) and 20.4 (extracted).
     - Misses noise_code8 at a crossing.
     - More Gm met it but cost selectivity at ss_1v71_0. Open.
     - ``make crossings``: noise, both views.
   * - R30
     - The ``ring`` bench's windows, two periods apart, read an oscillation of
       steady size as slow decay (1378 at tt_1v80_27, code 0).
     - Hides codes that do not decay.
     - Cases checked with 1.2 us transients; the row stays missed.
     - ``ring`` bench, loop_damping_codes.
