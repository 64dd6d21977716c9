# Design notes

Failures met while building Metquad, each with its cause and the fix. Figures
are from development runs on 2026-12-24 of single blocks or of the named bench
(`signoff sim`, schematic, no mismatch) at the named corner, not from the
sign-off run, and the design moved on after each.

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

**f0_code15 (at least 100 MHz, 3 sigma), now met.** With the 0.64 pF units nominal f0(15)
was 157 MHz at tt, 97 MHz at ss_1v71_0 and 102 MHz at ss_1v71_105. At 1.71 V the loop's PMOS source (xmp1) leaves
saturation at code 15.
1. vcm at 0.5 vdda: 99 MHz at ss_1v71_0.
2. vcm at 0.47 vdda: 104 MHz at ss_1v71_0 with the 12 um mirror.
3. 8 um PMOS mirror with vcm at 0.47 vdda: 97 MHz at ss_1v71_0, so the faster mirror
   gave back part of attempt 2.
4. Capacitor units cut from 0.64 to 0.46 pF, leads lengthened to keep Q(8) at tt: met,
   105.2 MHz at ss_1v71_0 (3 sigma of 16 samples, run A).
