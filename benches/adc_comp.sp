Flash ADC comparator delay and offset
.include ../cells/adc_comp.spice

* Nine comparators with the averaging resistors of adc6 on a ladder of their own, so that the
* middle one sees the averaging that it gets in the ADC. The taps are one LSB apart at the
* comparator input (6.25 mV through the buffer's DC gain of 0.927 at tt).
.param step={6.25m*0.927}

* SUPPLY, CLOCK AND BIAS
vdda vdda 0 {vdd}
vclk clk_drive 0 pulse(0 {vdd} 1n 100p 100p 1.9n 4n)
rclk clk_drive clk 50
cwclk clk 0 50f
vmid mid_drive 0 {vdd/2}
rmid mid_drive mid 600
cmid mid 0 20p
inc vdda nc 50u
xncdio nc nc 0 0 sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58
ivt vdda ncas 50u
xcasres ncas vt 0 sky130_fd_pr__res_high_po w=1 l=29.6
xvtdio vt vt vtres 0 sky130_fd_pr__nfet_01v8 w=48 l=0.6 nf=4 as=10.44 ad=6.96 ps=73.74 pd=49.16
xvtres vtres 0 0 sky130_fd_pr__res_high_po w=1 l=26.5

* INPUT
* The input sits on the middle tap plus test, with prior for the first 6 ns only, so that the
* decision at 5 ns leaves the latch on the side given by the sign of prior.
vtest test 0 0
vprior prior 0 0
vwindow window 0 pwl(0 1 6n 1 6.1n 0)
bin in_drive 0 v = v(vt) + v(test) + v(prior)*v(window)
rin in_drive in 100
cin in 0 0.5p

* LADDER
.subckt tapsource out mid vt offset=0
btap drive 0 v = v(vt) + {offset}
rtap drive out 150
xdec out mid sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends
xtap0 tap0 mid vt tapsource offset={-4*step}
xtap1 tap1 mid vt tapsource offset={-3*step}
xtap2 tap2 mid vt tapsource offset={-2*step}
xtap3 tap3 mid vt tapsource offset={-1*step}
xtap4 tap4 mid vt tapsource offset=0
xtap5 tap5 mid vt tapsource offset={step}
xtap6 tap6 mid vt tapsource offset={2*step}
xtap7 tap7 mid vt tapsource offset={3*step}
xtap8 tap8 mid vt tapsource offset={4*step}

* COMPARATORS
xcomp0 in tap0 clk q0 qb0 a1p0 a1m0 a2p0 a2m0 nc ncas vdda 0 adc_comp
xcomp1 in tap1 clk q1 qb1 a1p1 a1m1 a2p1 a2m1 nc ncas vdda 0 adc_comp
xcomp2 in tap2 clk q2 qb2 a1p2 a1m2 a2p2 a2m2 nc ncas vdda 0 adc_comp
xcomp3 in tap3 clk q3 qb3 a1p3 a1m3 a2p3 a2m3 nc ncas vdda 0 adc_comp
xcomp4 in tap4 clk q4 qb4 a1p4 a1m4 a2p4 a2m4 nc ncas vdda 0 adc_comp
xcomp5 in tap5 clk q5 qb5 a1p5 a1m5 a2p5 a2m5 nc ncas vdda 0 adc_comp
xcomp6 in tap6 clk q6 qb6 a1p6 a1m6 a2p6 a2m6 nc ncas vdda 0 adc_comp
xcomp7 in tap7 clk q7 qb7 a1p7 a1m7 a2p7 a2m7 nc ncas vdda 0 adc_comp
xcomp8 in tap8 clk q8 qb8 a1p8 a1m8 a2p8 a2m8 nc ncas vdda 0 adc_comp
cq4 q4 0 5f
cqb4 qb4 0 5f

* AVERAGING
.subckt average a b c d vss
xfirst a b vss sky130_fd_pr__res_high_po w=1 l=4.65
xsecond c d vss sky130_fd_pr__res_high_po w=1 l=12.4
.ends
xap0 a1p0 a1p1 a2p0 a2p1 0 average
xam0 a1m0 a1m1 a2m0 a2m1 0 average
xap1 a1p1 a1p2 a2p1 a2p2 0 average
xam1 a1m1 a1m2 a2m1 a2m2 0 average
xap2 a1p2 a1p3 a2p2 a2p3 0 average
xam2 a1m2 a1m3 a2m2 a2m3 0 average
xap3 a1p3 a1p4 a2p3 a2p4 0 average
xam3 a1m3 a1m4 a2m3 a2m4 0 average
xap4 a1p4 a1p5 a2p4 a2p5 0 average
xam4 a1m4 a1m5 a2m4 a2m5 0 average
xap5 a1p5 a1p6 a2p5 a2p6 0 average
xam5 a1m5 a1m6 a2m5 a2m6 0 average
xap6 a1p6 a1p7 a2p6 a2p7 0 average
xam6 a1m6 a1m7 a2m6 a2m7 0 average
xap7 a1p7 a1p8 a2p7 a2p8 0 average
xam7 a1m7 a1m8 a2m7 a2m8 0 average

.options num_threads=1
.control
save clk q4 in tap4
let half = @vdda[dc]/2

* The offset is referred to the ADC input through the lowest DC gain of the adc6 input buffer
* over the five corners (0.917 at ff_1v89_105, AC run at 1 MHz).
let buffer_gain = 0.917

* BOUNDS
* Both ends of the search must decide as expected, and neither search may end on a bound, or
* the trip point is outside it.
let found = 1
let limit = 8m
foreach side -1 1
  let probe = $side*limit
  alter vtest dc = $&probe
  alter vprior dc = 0
  tran 10p 14.6n
  meas tran qend find v(q4) at=14.5n
  if $side*(qend - half) < 0
    let found = 0
  end
  destroy all
end

* BISECTION
* The prior decision is low for the upward trip point and high for the downward one.
let trips = vector(2)
let index = 0
foreach prior_level -20m 20m
  alter vprior dc = $prior_level
  let low = -limit
  let high = limit
  let count = 0
  while count < 10
    let middle = (low + high)/2
    alter vtest dc = $&middle
    tran 10p 14.6n
    meas tran qend find v(q4) at=14.5n
    if qend > half
      let high = middle
    else
      let low = middle
    end
    destroy all
    let count = count + 1
  end
  let trips[index] = 1e3*(low + high)/2
  if abs(low + high)/2 > limit - 0.1m
    let found = 0
  end
  let index = index + 1
end

if found > 0.5
  let offset_cmp_mv = (trips[0] + trips[1])/2
  let hysteresis_mv = trips[0] - trips[1]
  let offset_mv = offset_cmp_mv/buffer_gain
  print offset_cmp_mv hysteresis_mv offset_mv
else
  echo "adc_comp: a trip point lies outside +-8 mV; no offset printed"
end

* DELAY
* The input steps from one side of the middle tap to the other at 6 ns, by one LSB or by full
* scale, and the delay runs from the 9 ns clock edge to q.
let delays = vector(4)
let index = 0
foreach swing 5.79m -5.79m 0.35 -0.35
  alter vtest dc = $swing
  let before = -2*$swing
  alter vprior dc = $&before
  tran 10p 11n
  if $swing > 0
    meas tran delay trig v(clk) val=$&half rise=3 targ v(q4) val=$&half rise=1 td=8.5n
  else
    meas tran delay trig v(clk) val=$&half rise=3 targ v(q4) val=$&half fall=1 td=8.5n
  end
  let delays[index] = delay
  destroy all
  let index = index + 1
end
let delay_lsb_ns = 1e9*max(delays[0], delays[1])
let delay_full_ns = 1e9*max(delays[2], delays[3])
let delay_fastest_ns = 1e9*vecmin(delays)
print delay_lsb_ns delay_full_ns delay_fastest_ns
.endc
.end
