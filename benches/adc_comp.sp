Flash ADC comparator delay and offset
.include ../cells/adc_comp.spice

* SUPPLY AND CLOCK
vdda vdda 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_drive clk 50
cwclk clk 0 20f

* Inputs alternate between +od and -od each clock period, so q toggles every cycle. The 300 Ohm
* reference source stands for the ladder tap at mid-scale.
.subckt toggle clk vdda q cm=0.9 od=5.4m
vpos pos_drive 0 pulse({cm - od} {cm + od} 3n 50p 50p 3.95n 8n)
vneg neg_drive 0 {cm}
rpos pos_drive inp 200
rneg neg_drive inn 300
xcomp inp inn clk q qb vdda 0 adc_comp
cq q 0 5f
cqb qb 0 5f
.ends

* One LSB at the comparator input (6.25 mV through the 0.87 buffer gain) and full scale, at the
* lowest and middle thresholds
xlsblow clk vdda qlsblow toggle cm={vdd/2 - 0.25} od=5.4m
xlsbmid clk vdda qlsbmid toggle cm={vdd/2} od=5.4m
xfulllow clk vdda qfulllow toggle cm={vdd/2 - 0.25} od=0.35
xfullmid clk vdda qfullmid toggle cm={vdd/2} od=0.35

* OFFSET
* The differential input rises from -8 mV to +8 mV and falls back, 0.1 mV a clock period.
vramp ramp_drive 0 pwl(0 {vdd/2 - 8m} 20n {vdd/2 - 8m} 660n {vdd/2 + 8m} 1300n {vdd/2 - 8m})
vref ref_drive 0 {vdd/2}
rramp ramp_drive rinp 200
rref ref_drive rinn 300
xoffset rinp rinn clk qoff qboff vdda 0 adc_comp
cqoff qoff 0 5f
cqboff qboff 0 5f

.options num_threads=1
.control
save vdda clk qlsblow qlsbmid qfulllow qfullmid qoff rinp rinn ramp_drive ref_drive
tran 10p 1300n
let half = v(vdda)[0]/2

* clock edges at 13 ns (input +od) and 17 ns (input -od)
foreach case lsblow lsbmid fulllow fullmid
  meas tran rise_$case trig v(clk) val=$&half rise=4 targ v(q$case) val=$&half rise=1 td=12.5n
  meas tran fall_$case trig v(clk) val=$&half rise=5 targ v(q$case) val=$&half fall=1 td=16.5n
end
let delay_lsb_max_ns = 1e9*max(max(rise_lsblow, fall_lsblow), max(rise_lsbmid, fall_lsbmid))
let delay_lsb_min_ns = 1e9*min(min(rise_lsblow, fall_lsblow), min(rise_lsbmid, fall_lsbmid))
let delay_full_max_ns = 1e9*max(max(rise_fulllow, fall_fulllow), max(rise_fullmid, fall_fullmid))
let delay_full_min_ns = 1e9*min(min(rise_fulllow, fall_fulllow), min(rise_fullmid, fall_fullmid))
print delay_lsb_max_ns delay_lsb_min_ns delay_full_max_ns delay_full_min_ns

* trip points: the source voltages when q changes, less half a step for the decision a period earlier
meas tran t_up when v(qoff)=$&half rise=1 td=40n
meas tran t_down when v(qoff)=$&half fall=1 td=670n
let ramp_step = 0.1m
meas tran v_up find v(ramp_drive) at=t_up
meas tran v_down find v(ramp_drive) at=t_down
let trip_up_mv = 1e3*(v_up - half - ramp_step/2)
let trip_down_mv = 1e3*(v_down - half + ramp_step/2)
let offset_mv = (trip_up_mv + trip_down_mv)/2
let hysteresis_mv = trip_up_mv - trip_down_mv
print offset_mv hysteresis_mv
.endc
.end
