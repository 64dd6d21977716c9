# Design notes

Failures met while building Metquad, each with its cause and the fix. Figures
are from `signoff sim` runs of the named bench at the named corner.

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
- **Second harmonic of -23 dBc at the band-pass output.** The x stage had NMOS
  transconductance 1.8 times the PMOS one, so the class-AB curve was lopsided.
  The stage is now 6 um NMOS against 64 um PMOS.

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
- **Lost vectors after `reset` or a new analysis.** ngspice `let` vectors belong to
  the plot where they were made. Values that cross analyses are kept as control
  variables.
