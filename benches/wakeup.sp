Metquad wake-up at code 8, from a supply ramp and from settled power-down
.include ../cells/metquad.spice
.include rig.spice

* ramp = 1 brings the supply up with pd high, ramp = 0 starts from the settled
* power-down operating point; active = 1 holds pd low for the AC run
.param ramp=1 active=1 release=1.5u
.param pdlevel={vdd*(1-active)}
vsupply supply 0 pwl(0 {vdd*(1-ramp)} 0.2u {vdd})
rsupply supply vdda_pin 0.1
vpd pd_drive 0 pwl(0 {pdlevel*(1-ramp)} 0.2u {pdlevel} {release} {pdlevel} {release+1e-9} 0)
rpd pd_drive pd 1k
vsense sense_drive 0 dc 0.9 ac 1 sin(0.9 0.02 100meg)
rsense sense_drive vsense 50

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda_pin 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load

.control
set wr_singlescale
set wr_vecnames

alterparam ramp = 0
alterparam active = 1
reset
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
let step = 0.02/f0
set tone = $&f0
set tstep = $&step

* pd falls at 1.5 us after a 0.2 us supply ramp
alterparam ramp = 1
alterparam active = 0
alterparam release = 1.5u
reset
alter @vsense[sin] = [ 0.9 0.02 $tone ]
tran $tstep 2.1u 1.3u $tstep
let bp = v(bp)-v(mid)
wrdata wake_ramp.txt bp
echo "release 1.5e-6" > wake_ramp.setup
echo "f0 $tone" >> wake_ramp.setup

* pd falls at 0.1 us from the power-down operating point
alterparam ramp = 0
alterparam active = 0
alterparam release = 0.1u
reset
alter @vsense[sin] = [ 0.9 0.02 $tone ]
tran $tstep 0.7u 0 $tstep
let bp = v(bp)-v(mid)
wrdata wake_settled.txt bp
echo "release 1e-7" > wake_settled.setup
echo "f0 $tone" >> wake_settled.setup
.endc
.end
