# Design notes

Failures met while building Metquad, each with its cause and the fix. Figures
are from development runs on 2026-12-24 and 2026-12-25 of single blocks or of the
named bench (`signoff sim`, schematic, no mismatch) at the named corner, not from
the sign-off run, and the design moved on after each.

## Filter core

- **vcm pulled down to 0.6 V.** y1 was tied to vcm, and y of a conveyor sinks the
  difference of its two loop bias currents (8 to 13 uA). The vcm divider is over
  1 MOhm. y1 now takes vret, which the class-AB follower holds.
- **95 uA in power-down at tt.** The power-down switches pulled the loop gates to
  the rails. The loop devices have their bodies tied to y and x, so a gate node
  at a rail forward-biased the drain junction into the well. The gates are now
  pulled to y.
- **z gain of 1.09 at ff_1v89_105.** The cascode references ran five times the
  mirror's current density, which left the PMOS mirror in triode when hot. They
  now run ten times, and the cascodes are regular-Vt devices so that the input
  cascode of the wide-swing mirror still saturates.
- **Code-0 z mirrors in triode (Vds margin -240 mV at tt).** The cascode references were
  low-Vt diodes while the cascodes were regular-Vt, so in weak inversion the cascode
  sources sat within 20 mV of vdda. The references are regular-Vt now, at seven times the
  cascodes' density. A plain-diode input with classically biased copies was tried first
  and gave a z gain of 0.86, because the copies' cascode Vsg moved with the signal.
- **Q of 8 to 17 without compensation at tt** (conveyor z lag about 12 degrees at
  125 MHz, mostly the PMOS mirror pole). A res_high_po lead in series with each
  capacitor, 150 Ohm on C2 and four units on C3, gives Q(8) = 2.0 at tt.
- **A tracking triode lead did not track.** An NMOS in triode in series with each
  capacitor, gated one replica Vgs above vret, was meant to follow 1/gm over
  code. The replica's Vt differed from the lead device's by 40 mV (DIBL at
  Vds = Vgs against Vds = 0, and narrow-width effects), and the capacitor nodes
  sit 20 mV off vret, so at low codes the lead device was nearly off. The fixed
  resistors replaced it, and Q now moves with code (Q(0) near 9 at tt).
- **Loop bias copy errors of 7 to 15%.** Channel-length modulation with Vsd of
  0.3 V against 0.6 to 1.2 V in the references. The bias mirrors are 1 um long
  and the NMOS loop sink is 13% narrower than four references, so that y sinks
  no current at tt.
- **21.5 nV/rtHz of input noise at ff_1v89_105.** A breakdown showed the filter's own
  noise at 87% of the power, led by the loop bias devices (the I0/4 NMOS diode and the
  loop sink) of conveyors 2 and 3, whose noise enters y and so the capacitor nodes.
  Raising gm_in's Gm instead cost THD at ss_1v71_0. Both loop bias gates now sit behind
  a 10 kOhm, 1 pF filter near 16 MHz, the same on both so that the DAC's common noise
  still cancels at y: 18.6 nV/rtHz at ff_1v89_105, 12.9 at tt.
- **Second harmonic of -23 dBc at the band-pass output.** The x stage had NMOS
  transconductance 1.8 times the PMOS one, so the class-AB curve was lopsided.
  The stage is now 6 um NMOS against 64 um PMOS.

- **vret 0.12 V low at fs_1v71_0.** The vret follower shifts vcm up by a PMOS Vsg and
  down by an NMOS Vgs, so at the skewed corner vret sat at 0.68 V against 0.80 V and
  the PMOS x devices went into triode (f0 at code 15 of 58 MHz). An OTA now servoes a
  one-finger replica of the output pair onto vcm through the shifters' common gate,
  preset to vcm during the fast-start pulse: vret is within 10 mV of vcm at the five
  corners (-1.5 to -6.9 mV), and f0(15) at fs_1v71_0 is 103 MHz at 3 sigma on the
  extracted core (run B of the README), against 58 MHz nominal before.
  A 20 ns kick into the trim node decays to 1e-4 of its swing within 0.5 us at the five
  corners (`vret` bench, row vret_trim_kick).
- **Spare z copies on the mirror diodes.** The `notch` port had its own copies in
  conveyors 1 and 3. The conveyor is now a core (`cccii`: loop, x stage, mirror
  diodes and their bias) and one `zcopy` cell for each output, so every conveyor has
  exactly the copies that the signal path uses. Conveyor 1 is two cores in parallel
  at twice I0 with two copies on each output.
- **An odd-sized trim plate on C2.** It could not be drawn as a common-centroid
  unit. C2 and C3 are now nine and two equal 10.2 um units.

## Drawn core

`make layout` draws `fcore` in Magic from the schematic with the PDK's device
generators. Sizes and nets come from the SPICE files by instance name, and only
placement and the wiring plan are written in `layout/fcore.tcl`. The three conveyors
and a block with the hold switches and leads sit side by side over one row of global
tracks, and the capacitor array (C3's units at the centre, C2's around them, a shorted
dummy at each row end) lies below. Loop pairs are split into halves placed ABBA, with
the NMOS halves in separate p-wells inside a deep n-well, and mirror diodes, cascodes
and z copies are interdigitated.

- **Resistor lower end open in LVS.** No via1 had been drawn on that end.
- **The generators broke with "wrong # args".** A helper named `snap` hid Magic's own
  `snap` command, which the generators call. It was renamed.
- **capm.11 in the second capacitor row.** The via stacks sat 0.6 um from the capm of the
  row above, where 1.34 um is needed. The lane between rows is taller.
- **met3.3d next to the trim plate.** Bridges between bottom plates now span only where
  both plates overlap; the trim plate itself is gone (R17).
- **Wiring three times the estimates.** The first floorplan (blocks top-aligned, spines at
  each block's edge, a riser from every MIM unit) gave n2 299 fF, n3 266 fF and xin
  323 fF, and f0(15) of 193 against 233 MHz on the schematic at tt. Bottom-aligned
  blocks, spines over their pins, shared gate and body bars and bused plates brought
  these to 122, 108 and 165 fF.
- **The lead resistors could not be drawn at 6 um.** The PDK's res_high_po comes in
  fixed widths, so the leads are 5.73 um wide.
- **Wire estimates failed LVS.** Ideal capacitors in the schematic are refused, so the
  estimates left `cccii`, `zcopy` and `fcore` once the core was drawn; the models
  configuration simulates the extracted core.
- **The extracted core lost 12 to 16% of f0(15) and rang at ff_1v89_105.** Gate lines
  (pdg, ndg) carry 25 to 70 fF of wiring against 4 to 6 fF estimated, which adds lag,
  and the capacitor nodes 100 to 160 fF. The leads were lengthened from 2.96 to 3.7 um
  on the extracted core: f0(15) = 216 MHz at tt and 133 MHz at ss_1v71_0, Q(8) = 2.16
  at tt and 1.24 at ss_1v71_0, and q_code15 = 2.75 at ff_1v89_105 (`signoff sim ... ac`,
  nominal, 2026-12-25). At 4.0 um the code-15 ring at ff_1v89_105 fell to 2.51, but
  selectivity at ss_1v71_0 fell to 10.1 dB against 10.3 dB at 3.7 um.
- **Device probes do not reach the extracted core.** Its devices are numbered, so the
  operating-point bench finds each x device and bias diode by the nets it connects.

## Bias, power-down and input

- **DAC units 4% low.** The reference was scaled by 10/6.5 in width only. Its width is now
  trimmed to 2.96 um.
- **The reference resistor was half its intended value** (12 kOhm for 25 kOhm), because
  res_high_po at w = 0.35 um is about 1 kOhm per um, not 2. It is now 24 um long.
- **The end of the fast-start pulse pulled the mirror line down by 30 mV.** The igm boost
  devices shared the line and left triode as the pulse ended. They have their own switched
  gate line now, and the boost current stops about 1 ns after the boost diode is cut off.
- **The boost diode's cascode kicked iref at release.** It moved to the switched line.
- **gm_in's replica starved its cascode at ff_1v89_105**, where the replica diode has only
  0.27 V of Vsg. The replica is now a stacked diode, so ibias sits two Vsg below vdda and the
  igm output has no cascode.
- **Idle boost legs leaked 20 uA into ibias at ff_1v89_105** through their low-Vt cascodes.
  Each leg is now cut by a switched diode node and a drain switch.
- **The gm_in hold switch moved the input by 6 mV** by charge injection. It is smaller now
  (w = 16 um) with a half-size dummy.
- **The low-Vt stacks of gm_in leaked 11 uA in power-down at ff_1v89_105.** High-Vt supply
  headers cut this to 1.3 uA.
- **Flicker noise of the gm_in sink**: 22 nV/rtHz at 10 MHz with L = 0.5 um, 14 with 1 um.
- **Conveyor 1 at twice I0.** I01 has two units for each unit of I02 (32 at code 15) and
  its output switches are twice as wide. The `dac` bench gives I01 within 0.11% of twice
  I02 over every code at the five corners and the crossings, with 47 to 112 mV across the
  switches at code 15. The wider switches add 0.08 uA of power-down current at
  ff_1v89_105.
- **Wake-up of 491 ns at sf_1v71_0 from a supply ramp** (`make crossings`, 120 ns from
  the settled power-down state). gm_in's input and gate line sit at 0.08 V after the ramp
  against 1.36 V when settled, because they hang on the gated supply, which floats in
  power-down and charges only by leakage. The fast start leaves the input 0.14 V below
  the gate when the hold ends, and the rest settles through rbias and Cin. Not mended;
  listed.

## Flash ADC and encoder

- **Tones near 100 MHz reached the codes at 0.36 of their size.** The 60 um native input
  pairs, on a shared tail, coupled 12 to 58 fF each from the buffer into the ladder taps,
  so the mid taps followed the input, and the pairs loaded the buffer with about 5 pF. The
  pair is now 15 um with a tail for each side and an RC peaking network between the
  sides, and the ladder is about 16 Ohm a unit: 0.97 to 1.08 of full size from 25 to
  180 MHz at tt, ss_1v71_0 and ff_1v89_105.

- **Only codes 0 to 31 came out of the encoder.** The ngspice Icarus shim holds each port in
  one 32-bit word. `rtl/enc6.sv` has a shell, `enc6_cosim`, that splits th into two ports.
- **The ADC mid-supply moved by 0.24 V with the input current** through a 1.2 kOhm divider,
  which squeezed the LSB to 4.9 mV. Mid is now a 1.2k/1.2k divider, and the two references
  are mid plus and minus 50 uA x 4 kOhm from a matched source and sink, with MIM back to mid.
- **The ADC bias ran at 39 uA instead of 50 uA.** The bias resistor is shorter.
- **A large StrongARM input pair kicked the input buffer and the ladder by about 1 V at every
  clock.** A resistively loaded native-NMOS preamplifier now sits in front of a small
  StrongARM.
- **The encoder could not run after the AC step of the system bench.** An Icarus
  co-simulation starts only once in an ngspice process, and the AC analysis started it. The
  system bench is now a command bench that runs the AC deck and the transient deck as two
  ngspice processes on the same netlist.

- **The ADC used 3.3 V native devices.** An NMOS follower cannot replace them, because
  the lowest input at ss_1v71_0 (0.655 V) is below the Vth of nfet_01v8_lvt. The buffer
  is now a pfet_01v8_lvt follower with its body on its source, its gate one level shift
  below the input across a 2 kOhm resistor whose current a mirror returns to `in`. The
  follower's Vsg moves from 0.46 V (ff_1v89_105) to 0.75 V (ss_1v71_0) at 10 uA/um, so a
  loop sets the shift current until a tenth-size replica sits on a copy of the first
  stage's Vgs plus 0.45 V. The references have tenth-size shift paths of their own.
- **The comparator offset came from the StrongARM.** Driven alone, the old latch measured
  12.1 mV sigma, and the preamplifier gain near 3 passed most of it. The comparator now
  has two resistively loaded stages with a DC gain near 27 and a 4/0.3 latch, both
  stages averaged with their neighbours over a 70-unit ladder with three dummies at each
  end. 3 sigma is still 2.5 mV at the ADC input (16 samples at tt_1v80_27 and
  ss_1v71_0), against a DC estimate near 1.5 mV; about 0.5 mV sigma is a dynamic share
  that was not traced.
- **The ladder taps followed the input above 25 MHz.** 1 pF from each tap to mid holds
  them. Returned to vssa instead, the caps raised the 25 MHz gain by 46%, because the
  references follow mid at low frequencies.
- **The first pair's Miller capacitance loaded the buffer and the taps.** Cascodes with
  their gates 0.5 V above the target remove it.
- **The injector lost about 10% of the shift current at ss_1v71_0.** Its regular-Vt diode
  needed 1.5 V of Vsg and drove its sink into triode; a low-Vt diode leaves -3 mV.
- **Open in the ADC:** the tone gain is 0.97 to 1.13 from 25 to 180 MHz, peaking in the
  follower's gate network, and the input node is 200 to 294 fF at 180 MHz. The ADC draws
  11.6 mA at tt against 4.7 mA before, and the system bench runs about twice as long.

- **Icarus turned an all-unknown th into code 0.** The encoder's `if (top[i])` reads an
  unknown select as false, so a version without its reset still passed the reset test on
  the RTL. The `logic` bench also runs the reset test on the Yosys gate netlist, which
  carries the unknown through (54 unknown cycles without the reset, none with it).
- **A bubble one level below the top of the thermometer left 1-0-1-0.** Majority of three
  then gives the code below the one the stimulus meant. The bench keeps its random
  bubbles two levels clear of the top, which still puts lone 0s and lone 1s next to it.
- **Icarus would not pass a string parameter into the model's table path.** The bench
  passes the path as a macro (`-DMODEL_TABLE`), and runs at `1ns/100fs`, because a 62.5 ps
  half step rounded to 63 ps at 1 ps precision.
- **The first routed encoder missed setup by 28 ps at the slow library.** The flow had
  repaired without the derate and on estimated wires, and the hold buffers on th cost up to
  0.46 ns at the slow library. The derate is now in the SDC and the repair margins are
  0.15 ns (setup) and 0.05 ns (hold): +0.19 ns of setup and +0.18 ns of hold with the
  comparator delays of `make comp-delay` (`signoff sim ... logic flow --corner tt_1v80_27`,
  2026-12-25). The critical path is th through the bubble correction and the 32-input OR
  tree of the one-hot to binary step, so a comparator 0.2 ns slower than simulated, or a
  clock that reaches the comparators later than the encoder, would need a pipeline stage.

## Benches and measurements

- **f0 taken from a bump at 2.7 MHz.** The first zero of the slope was the input
  high-pass corner at some corners. Benches now take the top of the highest
  peak.
- **Notch depth from the roll-off.** The lowest point of the LP plus HP response
  was at 2 GHz, not at the notch. The script now takes the deepest point lower
  than both neighbours.
- **Ring-down Q of 20 for a filter of Q 1.2.** A step kick left the input
  high-pass settling under the ring. The kick is now a pulse a quarter period
  wide, and the second window is two periods after the first.
- **One mismatch sample voided a whole `ac` run.** A code-0 response without a
  band-pass peak made the post script exit, which dropped q_code8 and f0_code15 of that
  sample too. The script now withholds only the figures of the code that has no peak.
- **`make sweep` found no results.** signoff names a run folder after the parsed value
  (`code_8.0`), not the typed one. The script now looks for both names.
- **ngspice variable names ran into the text after them** (`$code.txt`, `$conv.$dev`).
  They are written `{$code}` now.
- **Lost vectors after `reset` or a new analysis.** ngspice `let` vectors belong to
  the plot where they were made. Values that cross analyses are kept as control
  variables.

- **`ac lin 2` gave one frequency point.** ngspice returned a single row for a
  two-point linear sweep, so the lag was taken against itself. The conveyor bench
  sweeps three points.
- **A wrong model name kept old values.** An `@m...[vds]` of a device named with
  another model's suffix failed silently inside a loop and repeated the previous
  device's numbers in an operating-point dump. Each device list in the `ac` bench
  is grouped by model, and a failed reference is an ngspice error there.
- **`set` does not take a `{$name}` suffix.** The per-conveyor bias in the `thd`
  bench is written out for each conveyor.
- **Every crossing `ac` run was counted as failed.** `signoff sim` exits non-zero when a
  row is missed. The crossing script now fails a run only when it prints no figures, or
  exits non-zero without a missed row.
- **Sampled rows have no verdict at the crossings.** `signoff sim --samples 0` leaves
  them out, so their nominal figures are recorded in a column of their own, unjudged.

- **C3's node total left out part of its lead.** Extraction renames the inner nets of
  the lead chain, so a fixed list of net names missed them (582 fF). The `op` bench now
  takes the capacitor's net and every net behind the resistors of its lead: 597 fF, and
  C2 over C3 is 3.69 in the extracted core.
- **A failed tcltest case did not fail `make test`.** tcltest exits 0 after a failure,
  and five test files did not turn the count into an exit status. Each file now exits 1
  on a failure, and `tests/all.tcl` also reads the count that each file prints.

## Model

- **The first fit missed the transistors by 4% at code 8 and 17% at code 15 (tt).** It
  took each conveyor as Rx, a z gain and one lag at f0, and each capacitor node as a lead
  in series with C. With Q near 1 the peak depends on the whole band, and the C2 and C3
  nodes (y port, lead and wiring) are not a series RC. The `model` bench now closes the
  loop on the block responses measured at every frequency on the pinned extracted core,
  which brought the error to 0.3 to 1.8% (`make model` at the five corners, 2026-12-25).
- **Pinning vret moved f0 by about 2% at codes 8 and 15.** vret is a block of its own in
  the fit (about 6 mS and 84 pF, the same at every code). The error left, 1.8% at
  ss_1v71_0 code 15 where Q is 0.64, comes from taking conveyors 2 and 3 to answer a move
  of vret through the same admittance as a move of their y port.
- **At ff_1v89_105 the fitted loop has negative damping at codes 0 to 4.** The band-pass
  phase rises through the peak. The `ring` bench finds codes 0 to 4 undamped there. The
  table flags these codes (`damped` = 0) and the model holds them as damped biquads of the
  same f0 and |Q|, so model transients at those codes are not a picture of the circuit.
- **The pinned-core deck grew to 1.8 GB.** It now saves only the currents it reads and
  destroys each plot. `alterparam` with `reset` reloads the netlist (1.1 s), so the code
  sources are altered in place instead. A `save` ahead of `.noise` makes ngspice refuse the
  analysis, so the whole-filter noise deck saves everything.
- **gm_in creeps by about 1 dB for 0.5 us after pd falls.** A 0.6 us input-path record
  failed its settled check at fs_1v71_0, so it is 1.1 us long. Because the `wakeup` bench
  takes its settled swing 0.6 us after release, it was rerun with records 1.2 us longer
  (`signoff sim` with a private copy of the deck, fs_1v71_0 and ss_1v71_105, 2026-12-25):
  187.8 ns and 185.9 ns against 183 ns and 186 ns, so the row's figure stands.
- **Icarus binds a string parameter of an instance only to a literal.** The model's benches
  pass the table path as a macro.

## Datasheet and recorded runs

- **The recorded copy of a run differed from signoff's values.csv.** signoff writes CR LF
  line ends, and Tcl translated them on reading. `scripts/record.tcl` reads and writes the
  file as binary, so the copy is byte for byte.
- **Rows of the extracted run were marked schematic.** signoff's netlist column says
  schematic whenever a bench holds any block without a layout. The recorder takes the view
  from the run's own netlists folder and refuses a view that contradicts it.
- **`signoff sim` exits non-zero when a row is missed**, so the plot script cannot take its
  status as a failed run. It requires each bench's line of figures instead.
- **Five `make model` runs at once drew the core five times into the same GDS.** `model`
  depends on `layout`, so parallel corners must follow one `make layout`; the tables of
  that attempt matched the earlier ones, and the layout was drawn again alone before run D.

## Rows still open, with the attempts made

Each attempt below was run with the `ac` or `thd` bench at the four corners without
mismatch, on 2026-12-24.

**q_code8 (Q at code 8 within 1.6 to 2.4 at every corner).**
1. Fixed res_high_po leads (150 Ohm on C2, 600 Ohm on C3), PMOS z mirror 12 um: Q(8) =
   2.06 at tt, 1.19 at ss_1v71_0, 1.53 at ss_1v71_105, 7.98 at ff_1v89_105.
2. Triode NMOS leads, gated from a replica diode on vret at I0/8 and later from one at
   the conveyor's own y: the lead devices were nearly off at low codes (Vt of the replica
   40 mV below the lead's), and f0 rose to 400 MHz at code 8 as the capacitors dropped out.
3. Triode PMOS leads gated from a PMOS replica at the z mirror's density, so the lead
   follows the mirror pole: Q went from 2.6 at code 0 to 0.7 at code 8 at tt, better
   tracking than the resistors but far too much lead at high codes for 140 um of lead
   device. Not kept.
4. PMOS z mirror narrowed to 8 um and vcm lowered to 0.47 vdda, with attempt 1's
   resistors: 1.96 at tt, 1.27 at ss_1v71_0, 1.57 at ss_1v71_105, 3.70 at ff_1v89_105.
   At ff_1v89_105 the filter without leads has Q = 3.2 and any
   lead raises it, which the simple lag-and-lead picture does not explain; the z mirrors
   and their cascodes there are close to triode.

5. Capacitors 12% smaller (0.46 pF units) for f0 at code 15, with the leads lengthened to
   225 Ohm and the loop bias filters added: 2.18 at tt, 1.20 at ss_1v71_0, 1.55 at
   ss_1v71_105, 8.1 at ff_1v89_105 (sign-off run A of the README). This is the design now.

The attempts from here on were made on 2026-12-25 against five corners, fs_1v71_0
included, with the `ac`, `conveyor` and `ring` benches (schematic, nominal devices).

6. The landed core: spare notch copies removed, conveyor 1 as two cores at twice I0,
   C2 and C3 as nine and two 10.2 um units, vret held on vcm by the new trim, the leads
   of attempt 5. Q(8) = 1.89 at tt, 1.23 at ss_1v71_0, 1.38 at ss_1v71_105, 1.24 at
   fs_1v71_0 and 4.97 at ff_1v89_105; each conveyor lags 15 to 18 degrees at f0(8) at
   tt. Shorter leads (2.6 um) gave 1.95 at tt but 5.0 at ff_1v89_105, so they were not
   kept.
7. A servo-biased conveyor by rules 1 to 4 of the plan: a quarter-size replica of the
   loop and x stage, with its y on vret, compares its x current with the DAC current
   and sets a loop bias shared by all four cores; a regular-Vt loop source keeps the
   comparator node low enough at ff_1v89_105; cascode gates come from replicas of the
   mirror and the cascode; mirrors at higher density (PMOS 24 um, NMOS 48 um), C2 and C3
   as nine and two 18 um units; NMOS triode leads in each ground return, gated from a
   diode fed with a copy of the replica's x current. The x current held within 0.87 to
   1.00 of I0 at tt, ss_1v71_0, ss_1v71_105 and fs_1v71_0 (0.64 to 1.00 at
   ff_1v89_105), and the lag fell to 10 to 13 degrees at tt. With 500 um leads Q(8) =
   2.40 at tt, 2.08 at ss_1v71_105, 1.53 at ss_1v71_0 and 2.21 at fs_1v71_0, but 45 at
   ff_1v89_105, where the loop rang at code 15 with Q = 13. More lead (300 um) still
   left 4.9 at ff_1v89_105 while ss_1v71_0 fell to 0.95. The cause is the PMOS mirror
   at ff_1v89_105: pfet_01v8_lvt has a Vt near 0.05 V there, its Vsg less Vdsat is about
   0.1 V, and a wide-swing cascode needs more than that, so the mirror sits 100 to
   200 mV into triode, the lag at f0(8) is 46% above tt and the PMOS copies read 25%
   above the diode. Not kept, because loop_damping, met before, would fail.
8. Attempt 7 with PMOS triode leads to vdda, gated from a replica of the PMOS mirror,
   so that the lead follows the mirror's gm: Q(8) = 0.53 at tt against 3.2 at
   ff_1v89_105 with 300 um leads, a worse spread than attempt 7. A PMOS mirror of
   L = 0.5 um was 33 mV out of triode at ff_1v89_105 but lagged 50% more everywhere
   (Q(8) of 27 at ff_1v89_105). Not kept.
   On the way, the servo settled once in a state with every current at zero, because
   the cascode gates were biased from copies of the replica's own x current; they now
   come from copies of the loop bias, which the DAC pulls on at once.
9. Flipped-voltage-follower mirrors, meant to hold the mirror drain apart from its gate:
   the common-gate device sits between the same two nodes as the wide-swing input
   cascode and meets the same window, so at ff_1v89_105 it went into triode and Q(8)
   rose to 23. Not kept.

**thd_code8 (at most -40 dBc).** The second harmonic dominates, and it grows with the
signal over I0 and with the PMOS mirror delay (30 fF more on its gate node costs 3.5 dB).
1. x stage balanced from 12 um NMOS against 48 um PMOS to 6 against 64: -22.6 to -28.6 dBc
   at tt.
2. x stage and z mirrors at 1.5 times the loop current: -30.0 dBc at tt for 30% more
   conveyor current. Not kept.
3. PMOS z mirror at 8 um (as in q_code8 attempt 4): -31.3 dBc at tt, -34.2 at ss_1v71_0,
   -31.3 at ss_1v71_105, -31.6 at ff_1v89_105. The smaller capacitors of q_code8 attempt 5
   gave some of it back: -23.5 to -35.3 dBc in run A. With the whole filter at 1.5 times I0
   the core alone reached -36.9 dBc, which the power row cannot afford at code 15.

4. Conveyor 1 as two cores at twice I0, with the landed core of q_code8 attempt 6:
   -31.8 dBc at tt, -30.6 at ss_1v71_0, -33.1 at ss_1v71_105, -22.4 at fs_1v71_0 and
   -36.9 at ff_1v89_105 (2026-12-25). Conveyor 3 still swings 0.9 to 2.1 times its bias.

**noise_code8 at ff_1v89_105 with high resistors and capacitors (at most 20 nV/rtHz,
schematic and extracted).** `make crossings` gives 22.6 nV/rtHz on the schematic and
20.4 on the extracted core there, and 20.1 on the schematic at fs_1v71_105. With both
passives high the leads add the most lead, so Q at code 8 falls to 0.78 (schematic) and
1.48 (extracted, both from the `ac` bench) and the gain from vsense to bp at f0 to 1.47
and 2.41 V/V. Conveyors 2 and 3
still give about 60% of the output noise power. From ff_1v89_105 to this crossing
(schematic) the gain squared falls to 0.29 of its value, but conveyor 2's noise power
only to 0.43, so much of it reaches bp through conveyor 2's own bp copy rather than
through the loop. The NMOS devices
carry nearly twice 4kT gm of channel noise in this kit's models (0.9 times for
pfet_01v8_lvt), and at a given current W and L move it by under 10% (single diodes at
62 uA, ff, 105 C). A larger Vov in the NMOS mirror would push the PMOS x device above
it, which keeps 6 mV at fs_1v71_0, into triode. The attempts below were run with
`signoff sim` on the crossing configuration (nominal devices, 2026-12-25) and give the
schematic and extracted figures at the crossing.
1. gm_in's degeneration shortened from 2.5 to 1.8 um: 21.4 and 19.3. The degeneration is
   light, so Gm rose only about 6%.
2. igm from six to eight DAC units: 19.9 and 18.1, but f0 at code 15 at fs_1v71_0 fell from
   123.6 to 120.9 MHz nominal. Not run further.
3. gm_in's units of five replica fingers against the replica's four (Gm and current 1.25
   times), with a copy of two units and a sink diode of two sinks: 18.1 and 16.3, and 8.9
   to 14.4 at the five corners (extracted). f0 at code 15 at fs_1v71_0 kept 102.4 MHz at
   3 sigma of 16 samples, but selectivity at ss_1v71_0 fell to 9.0 dB (10.1 dB as landed).
   The AC ratio of the two tones hardly moved (12.6 and 12.7 dB). In the transient the conveyors'
   large-signal response to the f0 tone lifts the low tone at bp 31% above its
   small-signal level, and at 16 mV a tone the same circuit gives 10.3 dB. THD fell by up
   to 2.2 dB. Not kept.

A 500 Ohm source resistor under each loop sink (xmn2) and under its reference gave 22.4
on the schematic. Eleven input units in place of nine, tried before attempt 3, changed
the mismatch draw of every device after them: f0 at code 15 at fs_1v71_0 came to 94.7 MHz
at 3 sigma, and 96.8 MHz with the two units left unconnected, so that row rests on its 16
draws as much as on the circuit. A DC current of 10 uA forced into x1 moves f0 at code 15
at fs_1v71_0 by about 4%, so gm_in's offset current is part of that spread.

**f0_code15 (at least 100 MHz, 3 sigma), now met.** With the 0.64 pF units nominal f0(15)
was 157 MHz at tt, 97 MHz at ss_1v71_0 and 102 MHz at ss_1v71_105. At 1.71 V the loop's PMOS source (xmp1) leaves
saturation at code 15.
1. vcm at 0.5 vdda: 99 MHz at ss_1v71_0.
2. vcm at 0.47 vdda: 104 MHz at ss_1v71_0 with the 12 um mirror.
3. 8 um PMOS mirror with vcm at 0.47 vdda: 97 MHz at ss_1v71_0, so the faster mirror
   gave back part of attempt 2.
4. Capacitor units cut from 0.64 to 0.46 pF, leads lengthened to keep Q(8) at tt: met,
   105.2 MHz at ss_1v71_0 (3 sigma of 16 samples, run A).
5. fs_1v71_0, a corner since 2026-12-25, gave 58.5 MHz until the vret trim; then 113.5 MHz
   at 3 sigma of 16 samples (`signoff sim ... ac --corner fs_1v71_0 --samples 16`).
