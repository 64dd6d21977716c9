.subckt gm_in vsense out ibias fast pd vdda vssa

* CONTROL LOGIC
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xfsp fastb fast vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xfsn fastb fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xhp1 freep pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ series pair of the NOR
xhp2 free fast freep vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ series pair of the NOR
xhn1 free pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xhn2 free fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xdlp fastdelay fastb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long, for delay
xdln fastdelay fastb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, for delay
xlop legonb fastdelay vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long, for delay
xlon legonb fastdelay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, for delay
xlip legon legonb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xlin legon legonb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* HOLD EXTENSION
* The input stays on the gate line for about 80 ns after fast. The legs and the
* boost are off by then, so the replica alone sets the gate, and the parking error
* left by the boost ratio settles at the replica's gm instead of through rbias.
xrsettle free settle vssa sky130_fd_pr__res_high_po w=0.35 l=250 $ about 240 kOhm, 80 ns with xcsettle
xcsettle vssa settle vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ about 0.8 pF above Vt
xmsettle settle fast vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the delay at once when fast rises
xhip hold settle vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xhin hold settle vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xhbp holdb hold vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xhbn holdb hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* SUPPLY HEADERS
* The lvt stacks leak about 11 uA into out at ff_1v89_105 in power-down, so the
* replica, copy and input device run from a gated supply. The legs have their own
* header of the same size at the same current, so both drops are equal during fast.
xheader supply pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=300 l=0.15 nf=30 as=87 ad=87 ps=601 pd=601 $ high Vt for low leakage, sized for about 10 mV at 430 uA
xlegheader legsupply pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=300 l=0.15 nf=30 as=87 ad=87 ps=601 pd=601 $ same as xheader
cwsupply supply vssa 50f $ wire estimate

* REPLICA
* The replica is a diode on gate with a second diode under it, which sets the
* cascode line ibias one Vsg lower. Every cascode runs at the density of the lower
* diode, so the input device, the copy and the replica all see Vds = Vsg. A resistor
* lift starved the replica cascode at ff_1v89_105, where Vsg is only 0.27 V.
xrr supply replicasource vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ nine times the input degeneration
xmr gate gate replicasource vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ unit, 39 uA near gm/Id 10 at tt
xmd ibias ibias gate gate sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ unit cascode diode, body on source as in every cascode
cwgate gate vssa 20f $ wire estimate
cwibias ibias vssa 20f $ wire estimate

* FAST-START LEGS
* While fast is high the bias DAC sinks twelve times igm and eleven more replica
* units join in, so the gate line keeps its voltage and charges the input at twelve
* times the current. The legs stop with fast, while the input is still held, so
* their step settles on the gate line before the input is released.
xrl legsupply legsource vssa sky130_fd_pr__res_high_po w=15.5 l=2.5 $ xrr over eleven, trimmed in simulation
xml legdrain gate legsource vdda sky130_fd_pr__pfet_01v8_lvt w=264 l=0.35 nf=44 as=76.6 ad=76.6 ps=529 pd=529 $ eleven xmr as fingers
xmld legbias legbias legdrain legdrain sky130_fd_pr__pfet_01v8_lvt w=264 l=0.35 nf=44 as=76.6 ad=76.6 ps=529 pd=529 $ eleven xmd as fingers
xmlt legdrain legonb gate vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ carries only the charging current
xmlsp legbias legonb ibias vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 as=5.8 ad=5.8 ps=40.6 pd=40.6 $ 430 uA, its drop does not matter
xmlsn legbias legon ibias vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ ibias falls to 0.45 V at ss_1v71_0
cwleg legdrain vssa 20f $ wire estimate

* INPUT
xcin0 input vsense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ six make Cin 10.9 pF, so the divider with the input gate loses under 6% at every corner
xcin1 input vsense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcin0
xcin2 input vsense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcin0
xcin3 input vsense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcin0
xcin4 input vsense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcin0
xcin5 input vsense sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ same as xcin0
xrbias input gate vssa sky130_fd_pr__res_high_po w=0.35 l=33 $ 34 kOhm, corner under 1 MHz at low R and C
xhold input holdb gate vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ about 0.5 kOhm, 4 ns with 8 pF
xholddummy input hold input vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ half of xhold, takes back its channel charge
cwinput input vssa 20f $ wire estimate

* INPUT DEVICE
* Nine replica units in parallel, so the DC current is nine times igm.
xrs0 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs1 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs2 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs3 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs4 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs5 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs6 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs7 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xrs8 supply source vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr, nine make Rs
xmi0 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi1 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi2 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi3 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi4 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi5 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi6 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi7 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmi8 drain input source vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmic0 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic1 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic2 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic3 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic4 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic5 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic6 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic7 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
xmic8 out ibias drain drain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd
cwsource source vssa 20f $ wire estimate

* COPY
xrc supply copysource vssa sky130_fd_pr__res_high_po w=1.41 l=2.5 $ same as xrr
xmc copydrain gate copysource vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmr
xmcc cascode ibias copydrain copydrain sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 as=6.96 ad=6.96 ps=48.6 pd=48.6 $ same as xmd

* SINK
* The copy feeds a unit NMOS diode with a 0.1 V resistor lift, and nine units
* sink the DC part of the input current. rfilter keeps the diode noise, which the
* mirror would multiply by nine, out of the sink gate.
xrn cascode sinkgate vssa sky130_fd_pr__res_high_po w=0.35 l=2 $ 2.7 kOhm, 0.1 V lift at 39 uA
xmnc sinkgate cascode sinkdiode vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ unit cascode
xmn sinkdiode sinkgate vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ unit, 39 uA near gm/Id 6, long for low flicker noise
xrfilter sinkgate sinkfiltered vssa sky130_fd_pr__res_high_po w=0.35 l=100 $ 100 kOhm, about 3 MHz with the sink gates
xcfilter vssa sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=6 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ 0.3 pF gate cap
xbypass sinkgate hold sinkfiltered vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ shorts rfilter during hold
xms0 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms1 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms2 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms3 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms4 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms5 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms6 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms7 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xms8 sinkdrain sinkfiltered vssa vssa sky130_fd_pr__nfet_01v8 w=6.6 l=1 as=1.91 ad=1.91 ps=13.8 pd=13.8 $ same as xmn
xmsc0 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc1 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc2 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc3 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc4 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc5 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc6 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc7 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
xmsc8 out cascode sinkdrain vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ same as xmnc
cwcascode cascode vssa 20f $ wire estimate
cwsink sinkfiltered vssa 20f $ wire estimate
cwout out vssa 10f $ wire estimate

* POWER-DOWN
xpa gate pdb supply vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ pulls the gate line and the input to the gated supply, so the replica diode carries no reverse leakage
xpb ibias pdb supply vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same node as xpa, so neither replica diode leaks in reverse
xpc cascode pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sink cascodes off
xpd sinkgate pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ sinks off, through xbypass too

.ends gm_in
