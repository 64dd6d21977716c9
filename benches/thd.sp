Metquad band-pass THD for 20 mV peak at f0, code 8
.include ../cells/metquad.spice
.include rig.spice

vsense sense_drive 0 dc 0.9 ac 1 sin(0.9 0.02 100meg)
rsense sense_drive vsense 50
vpd pd 0 0

xdut vsense code3 code2 code1 code0 iref pd hp bp lp vdda 0 metquad
* The ammeters read each output current, which is a copy of its conveyor's x current.
vmhp hp hpload 0
vmbp bp bpload 0
vmlp lp lpload 0
xloadhp hpload mid 0 adc_load
xloadbp bpload mid 0 adc_load
xloadlp lpload mid 0 adc_load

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
* each conveyor's peak x current against the DAC current that biases it
foreach out 1 2 3
  let bias = abs(@m.xdut.xbias.xsi0{$out}na.msky130_fd_pr__nfet_01v8_lvt[id]) + abs(@m.xdut.xbias.xsi0{$out}pa.msky130_fd_pr__pfet_01v8[id])
  let bias{$out} = bias
end
set bias1 = $&bias1
set bias2 = $&bias2
set bias3 = $&bias3
set window_start = $&start
set window_stop = $&stop
save v(bp) v(mid) i(vmhp) i(vmbp) i(vmlp)
alter @vsense[sin] = [ 0.9 0.02 $&f0 ]
let maxstep = step/2
tran $&step $&stop 0 $&maxstep
let bp = v(bp)-v(mid)
wrdata thd.txt bp
meas tran ix1_high max i(vmhp) from=$window_start to=$window_stop
meas tran ix1_low min i(vmhp) from=$window_start to=$window_stop
let x1_peak_over_i0 = (ix1_high - ix1_low)/2/$bias1
meas tran ix2_high max i(vmbp) from=$window_start to=$window_stop
meas tran ix2_low min i(vmbp) from=$window_start to=$window_stop
let x2_peak_over_i0 = (ix2_high - ix2_low)/2/$bias2
meas tran ix3_high max i(vmlp) from=$window_start to=$window_stop
meas tran ix3_low min i(vmlp) from=$window_start to=$window_stop
let x3_peak_over_i0 = (ix3_high - ix3_low)/2/$bias3
print x1_peak_over_i0 x2_peak_over_i0 x3_peak_over_i0
.endc
.end
