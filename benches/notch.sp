Metquad notch depth, LP and HP tied, code 8
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9 ac 1
rsense sense_drive vsense 50
vpd pd 0 0

* LP and HP tied into one ADC input
xdut vsense code3 code2 code1 code0 iref pd notch bp notch vdda 0 metquad
xloadnotch notch mid 0 adc_load
xloadbp bp mid 0 adc_load

.control
set wr_singlescale
set wr_vecnames
ac dec 200 1meg 2g
let notch = mag(v(notch)-v(mid))
wrdata notch.txt notch
.endc
.end
