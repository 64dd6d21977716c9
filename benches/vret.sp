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
.endc
.end
