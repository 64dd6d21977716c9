Metquad band-pass response at one code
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
set wr_singlescale
set wr_vecnames
ac dec 50 1meg 2g
let bp = mag(v(bp)-v(mid))
wrdata ac.txt bp
.endc
.end
