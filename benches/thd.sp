Metquad band-pass THD for 20 mV peak at f0, code 8
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9 ac 1 sin(0.9 0.02 100meg)
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp notch vdda 0 metquad
xloadhp hp mid 0 adc_load
xloadbp bp mid 0 adc_load
xloadlp lp mid 0 adc_load
xloadnotch notch mid 0 adc_load

.control
set wr_singlescale
set wr_vecnames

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

* 31 whole periods after 60 ns of settling, 512 samples
let start = 60e-9
let record = 31/f0
let step = record/512
let stop = start + record
echo "start $&start" > thd.setup
echo "step $&step" >> thd.setup
echo "count 512" >> thd.setup
echo "bin 31" >> thd.setup
* x3 carries Q times the band-pass current; its peak is read against I03
let i03 = @m.xdut.xcore.xconv3.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
set bias03 = $&i03
set window_start = $&start
set window_stop = $&stop
save v(bp) v(mid) @m.xdut.xcore.xconv3.xm3.msky130_fd_pr__nfet_01v8_lvt[id] @m.xdut.xcore.xconv3.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
alter @vsense[sin] = [ 0.9 0.02 $&f0 ]
let maxstep = step/2
tran $&step $&stop 0 $&maxstep
let bp = v(bp)-v(mid)
wrdata thd.txt bp
let ix3 = @m.xdut.xcore.xconv3.xm3.msky130_fd_pr__nfet_01v8_lvt[id] - @m.xdut.xcore.xconv3.xm4.msky130_fd_pr__pfet_01v8_lvt[id]
meas tran ix3_high max ix3 from=$window_start to=$window_stop
meas tran ix3_low min ix3 from=$window_start to=$window_stop
let x3_peak_over_i03 = (ix3_high - ix3_low)/2/$bias03
print x3_peak_over_i03
.endc
.end
