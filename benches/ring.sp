Metquad ring-down after a kick at each of the 16 codes
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9 ac 1 pulse(0.9 0.92 5n 100p 100p 1n 1)
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

.control
set wr_singlescale
set wr_vecnames
save v(bp) v(mid)

* Each code gets its own f0 from an AC sweep, then a pulse a quarter period wide. The
* two windows of the ring-down are two periods apart, as in the ac bench.
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  ac dec 50 1meg 2g
  let bp = mag(v(bp)-v(mid))
  let slope = deriv(bp)
  let level = 0.98*vecmax(bp)
  meas ac flank when bp=$&level rise=1
  let below = flank/1.25
  meas ac f0 when slope=0 fall=1 from=$&below
  let kick = 0.25/f0
  alter @vsense[pulse] = [ 0.9 0.92 5n 100p 100p $&kick 1 ]
  let early = 5e-9 + kick + 1/f0
  let late = early + 2/f0
  let width = 1.2/f0
  echo "f0 $&f0" > kick_code{$code}.setup
  echo "early $&early" >> kick_code{$code}.setup
  echo "late $&late" >> kick_code{$code}.setup
  echo "width $&width" >> kick_code{$code}.setup
  let stop = late + width + 1e-9
  let step = 0.05/f0
  tran $&step $&stop
  let bp = v(bp)-v(mid)
  wrdata kick_code{$code}.txt bp
end
.endc
.end
