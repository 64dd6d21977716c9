Metquad active power at code 15
.include ../cells/metquad.spice
.include rig.spice
.param code=15

vsense sense_drive 0 dc 0.9 sin(0.9 0.02 150meg)
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

.control
tran 0.1n 300n 0 0.2n
meas tran supply_current avg i(vdda) from=100n to=300n
meas tran supply_volts avg v(vdda) from=100n to=300n
let p_code15_mw = -supply_current*supply_volts*1e3
print p_code15_mw
.endc
.end
