Metquad conveyor lag at f0, code 8
.include ../cells/metquad.spice
.include rig.spice

* WHOLE MACRO FOR F0
vsense sense_drive 0 dc 0.9 ac 1
rsense sense_drive vsense 50
vpd pd 0 0
xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

* CONVEYORS IN THEIR ROLES
* The loop is opened at the capacitor nodes, which are driven from vret, and each
* z output returns through its own ammeter, so every conveyor is measured alone
* into the load it sees in the core.
iref2 refsupply iref2 10u
rrefout2 iref2 0 10meg
xbias iref2 code3 code2 code1 code0 fast pd i01 i02 i03 igm vdda 0 bias_dac
xpower pd vcm vret fast vdda 0 pd_ctrl
vsense2 sense2 0 dc 0.9 ac 0
rsense2 sense2 vsense2 50
xinput vsense2 gmout igm fast pd vdda 0 gm_in
vmin gmout x1 0

xconv1a vret x1 pdg1 vcp1 ndg1 vcn1 i01 pd vdda 0 cccii
xconv1b vret x1 pdg1 vcp1 ndg1 vcn1 i01 pd vdda 0 cccii
xconv2 y2 vret pdg2 vcp2 ndg2 vcn2 i02 pd vdda 0 cccii
xconv3 y3 vret pdg3 vcp3 ndg3 vcn3 i03 pd vdda 0 cccii
vy2 y2 vret dc 0 ac 0
vy3 y3 vret dc 0 ac 0

xz1c2a z1c2 pdg1 vcp1 ndg1 vcn1 vdda 0 zcopy
xz1c2b z1c2 pdg1 vcp1 ndg1 vcn1 vdda 0 zcopy
xz1hpa hp2 pdg1 vcp1 ndg1 vcn1 vdda 0 zcopy
xz1hpb hp2 pdg1 vcp1 ndg1 vcn1 vdda 0 zcopy
xz2c3 z2c3 pdg2 vcp2 ndg2 vcn2 vdda 0 zcopy
xz2x1 z2x1 pdg2 vcp2 ndg2 vcn2 vdda 0 zcopy
xz2bp bp2 pdg2 vcp2 ndg2 vcn2 vdda 0 zcopy
xz3x1 z3x1 pdg3 vcp3 ndg3 vcn3 vdda 0 zcopy
xz3lp lp2 pdg3 vcp3 ndg3 vcn3 vdda 0 zcopy
vm1 z1c2 vret 0
vm2 z2c3 vret 0
vm2x z2x1 x1 0
vm3 z3x1 x1 0
xloadhp2 hp2 mid 0 adc_load
xloadbp2 bp2 mid 0 adc_load
xloadlp2 lp2 mid 0 adc_load

.control
ac dec 50 1meg 2g
let bp = mag(v(bp)-v(mid))
let slope = deriv(bp)
let level = 0.98*vecmax(bp)
meas ac flank when bp=$&level rise=1
let below = flank/1.25
meas ac f0 when slope=0 fall=1 from=$&below
let f0_used_mhz = f0/1e6
print f0_used_mhz
let low = f0/30
set f0 = $&f0
set low = $&low

* Lag is the phase at f0 less the phase at f0/30, in degrees.
alter vsense ac = 0
alter vsense2 ac = 1
ac lin 3 $low $f0
let lag = 180/pi*(cph(i(vm1)/i(vmin)))
let lag1_deg = lag[0] - lag[2]
print lag1_deg
set lag1 = $&lag1_deg
alter vsense2 ac = 0
alter vy2 ac = 1
ac lin 3 $low $f0
let lag = 180/pi*(cph(i(vm2)/v(y2,vret)))
let lag2_deg = lag[0] - lag[2]
print lag2_deg
set lag2 = $&lag2_deg
alter vy2 ac = 0
alter vy3 ac = 1
ac lin 3 $low $f0
let lag = 180/pi*(cph(i(vm3)/v(y3,vret)))
let lag3_deg = lag[0] - lag[2]
print lag3_deg
set lag3 = $&lag3_deg
let lag_worst_deg = max(max($lag1, $lag2), $lag3)
print lag_worst_deg
.endc
.end
