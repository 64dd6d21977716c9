Metquad input-referred noise at f0, code 8
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9 ac 1
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

.control
ac dec 50 1meg 2g
let bp = mag(v(bp)-v(mid))
let slope = deriv(bp)
* the highest peak, not a bump left by the input high-pass
let level = 0.98*vecmax(bp)
meas ac flank when bp=$&level rise=1
let below = flank/1.25
meas ac f0 when slope=0 fall=1 from=$&below
let f0_used_mhz = f0/1e6
print f0_used_mhz

noise v(bp,mid) vsense lin 1 $&f0 $&f0
setplot noise1
let vn_f0_code8_nv = inoise_spectrum*1e9
print vn_f0_code8_nv
.endc
.end
