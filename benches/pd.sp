Metquad supply current in power-down
.include ../cells/metquad.spice
.include rig.spice

* pd follows the supply up, so the filter never leaves power-down
vsupply vdda_pin 0 pwl(0 0 0.2u {vdd})
vpd pd_drive 0 pwl(0 0 0.2u {vdd})
rpd pd_drive pd 1k
vsense sense_drive 0 dc 0.9 sin(0.9 0.02 100meg)
rsense sense_drive vsense 50

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda_pin 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

.control
tran 1n 3u 0 2n
meas tran supply_current avg i(vsupply) from=2.5u to=3u
let i_pd_ua = -supply_current*1e6
print i_pd_ua
.endc
.end
