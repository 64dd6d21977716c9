Metquad conveyor operating point at codes 0, 8 and 15
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load
