Metquad vret shift under a gm_in offset current, code 8
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

* A 5% source-to-sink mismatch of gm_in's 350 uA reaches vret through x3 at DC.
* It is forced here in both directions at the summing node.
.param offset=0
ioffset 0 xdut.xin dc {offset}

* A short charge into the trim node kicks the vret servo, whose ring-down shows that it
* is damped.
ikick 0 xdut.xpower.ctrl dc 0 pulse(0 1u 2u 1n 1n 20n 1)

.control
op
let level = v(xdut.vret)
set centre = $&level

alterparam offset = 17u
reset
op
let shift = abs(v(xdut.vret) - $centre)
set high = $&shift

alterparam offset = -17u
reset
op
let shift = abs(v(xdut.vret) - $centre)
if shift < $high
  let shift = $high
end
let vret_shift_mv = 1000*shift
print vret_shift_mv

* TRIM KICK
alterparam offset = 0
reset
save v(xdut.xpower.ctrl)
tran 1n 2.8u
meas tran early_high max v(xdut.xpower.ctrl) from=2.03u to=2.23u
meas tran early_low min v(xdut.xpower.ctrl) from=2.03u to=2.23u
meas tran late_high max v(xdut.xpower.ctrl) from=2.53u to=2.73u
meas tran late_low min v(xdut.xpower.ctrl) from=2.53u to=2.73u
let early = early_high - early_low
let late = late_high - late_low
if early < 1e-3
  echo "trim kick left no swing on the trim node"
else
  let trim_kick_decay = late/early
  print trim_kick_decay
end
.endc
.end
