.subckt bias_dac iref code3 code2 code1 code0 fast pd i01 i02 i03 igm vdda vssa

* CONTROL LOGIC
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives 160 um of igm switch gates
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ with xpdp
xrnp1 runp pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ series pair of the NOR, twice the inverter
xrnp2 run fast runp vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94 $ series pair of the NOR, twice the inverter
xrnn1 run pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xrnn2 run fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum
xrbp runb run vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xrbn runb run vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xdlp rundelay runb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long, for delay
xdln rundelay runb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, for delay
xlatep runlateb rundelay vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=1 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ long, for delay
xlaten runlateb rundelay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ long, for delay
xlatebp runlate runlateb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xlatebn runlate runlateb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* REFERENCE
* iref is the cascode gate line. rref lifts it above the mirror gate so that the
* mirror devices sit about 0.1 V above Vdsat.
* The reference runs from the bench current in power-down too, so the gate lines
* are already settled at release and need no fast-start boost. Only the outputs
* are switched.
xrref iref mirror vssa sky130_fd_pr__res_high_po w=0.35 l=24 $ 25 kOhm, 0.25 V at 10 uA
xmcref mirror iref refmid vssa sky130_fd_pr__nfet_01v8_lvt w=2.96 l=0.5 as=0.858 ad=0.858 ps=6.5 pd=6.5 $ unit cascode, trimmed for 6.5 uA units
xmref refmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2.96 l=1 as=0.858 ad=0.858 ps=6.5 pd=6.5 $ 10/6.5 of a unit, trimmed in simulation
cwiref iref vssa 30f $ wire estimate
cwmirror mirror vssa 40f $ wire estimate

* CODE SWITCHES
* Each bit passes the cascode line to its weights or grounds their cascode gates.
xc0p code0b code0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xc0n code0b code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xe0p enable0 code0b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xe0n enable0 code0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xs0p weight1 enable0 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current
xs0n weight1 code0b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current

xc1p code1b code1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xc1n code1b code1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xe1p enable1 code1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xe1n enable1 code1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xs1p weight2 enable1 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current
xs1n weight2 code1b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current

xc2p code2b code2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xc2n code2b code2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xe2p enable2 code2b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xe2n enable2 code2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xs2p weight4 enable2 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current
xs2n weight4 code2b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current

xc3p code3b code3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xc3n code3b code3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xe3p enable3 code3b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xe3n enable3 code3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xs3p weight8 enable3 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current
xs3n weight8 code3b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ gate line only, no DC current


* OUTPUT I01
* Two stacked transmission gates cut the output in power-down. The low-Vt NMOS
* carries the port near 0.9 V at ss_1v71_0 and the PMOS the port near 1.2 V at tt.
* The cascodes have minimum length because their channel charge, released as they
* leave triode at power-up, kicks the iref line.
xsi01na i01 pdb i01m vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=31.7 pd=21.2 $ the pair drops about 0.1 V at 104 uA
xsi01pa i01 pd i01m vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6 $ regular Vt for low leakage
xsi01nb i01m pdb i01c vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=31.7 pd=21.2 $ same as xsi01na
xsi01pb i01m pd i01c vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6 $ same as xsi01pa
cwi01c i01c vssa 20f $ wire estimate
* Units are single w=2 l=1 devices. Each weight shares one cascode.
xa0m0 a0 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa0c i01c iref a0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit cascode
xa1m0 a1 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa1c i01c weight1 a1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit cascode
xa2m0 a2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa2m1 a2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa2c i01c weight2 a2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 unit cascode
xa4m0 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa4m1 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa4m2 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa4m3 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa4c i01c weight4 a4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 4 unit cascode
xa8m0 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m1 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m2 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m3 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m4 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m5 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m6 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8m7 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xa8c i01c weight8 a8 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 unit cascode

* OUTPUT I02
* Two stacked transmission gates cut the output in power-down. The low-Vt NMOS
* carries the port near 0.9 V at ss_1v71_0 and the PMOS the port near 1.2 V at tt.
xsi02na i02 pdb i02m vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=31.7 pd=21.2 $ the pair drops about 0.1 V at 104 uA
xsi02pa i02 pd i02m vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6 $ regular Vt for low leakage
xsi02nb i02m pdb i02c vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=31.7 pd=21.2 $ same as xsi02na
xsi02pb i02m pd i02c vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6 $ same as xsi02pa
cwi02c i02c vssa 20f $ wire estimate
* Units are single w=2 l=1 devices. Each weight shares one cascode.
xb0m0 b0 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb0c i02c iref b0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit cascode
xb1m0 b1 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb1c i02c weight1 b1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit cascode
xb2m0 b2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb2m1 b2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb2c i02c weight2 b2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 unit cascode
xb4m0 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb4m1 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb4m2 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb4m3 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb4c i02c weight4 b4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 4 unit cascode
xb8m0 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m1 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m2 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m3 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m4 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m5 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m6 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8m7 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xb8c i02c weight8 b8 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 unit cascode

* OUTPUT I03
* Two stacked transmission gates cut the output in power-down. The low-Vt NMOS
* carries the port near 0.9 V at ss_1v71_0 and the PMOS the port near 1.2 V at tt.
xsi03na i03 pdb i03m vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=31.7 pd=21.2 $ the pair drops about 0.1 V at 104 uA
xsi03pa i03 pd i03m vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6 $ regular Vt for low leakage
xsi03nb i03m pdb i03c vssa sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 as=8.7 ad=5.8 ps=31.7 pd=21.2 $ same as xsi03na
xsi03pb i03m pd i03c vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=2 as=5.8 ad=2.9 ps=41.2 pd=20.6 $ same as xsi03pa
cwi03c i03c vssa 20f $ wire estimate
* Units are single w=2 l=1 devices. Each weight shares one cascode.
xc0m0 c0 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc0c i03c iref c0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit cascode
xc1m0 c1 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc1c i03c weight1 c1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 1 unit cascode
xc2m0 c2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc2m1 c2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc2c i03c weight2 c2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 2 unit cascode
xc4m0 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc4m1 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc4m2 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc4m3 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc4c i03c weight4 c4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=4 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ 4 unit cascode
xc8m0 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m1 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m2 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m3 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m4 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m5 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m6 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8m7 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 6.5 uA unit
xc8c i03c weight8 c8 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 as=4.64 ad=4.64 ps=32.6 pd=32.6 $ 8 unit cascode

* OUTPUT IGM
* The boost device is eleven fingers of the six-unit group, so igm is twelve times
* larger during fast and the replica in gm_in keeps its gate voltage. igm has no
* cascode because gm_in holds it as low as 0.45 V at ss_1v71_0, and both devices
* see the same Vds, so the ratio holds without one.
* The boost group has its own gate line. It stays on the mirror line through
* power-down, so it adds no charge to that line at release. It is cut off about
* 1 ns after fast ends, while gm_in still holds its input on the replica.
xgtm boostgate runlateb mirror vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, its charge kicks the mirror line
xgkd boostgate runlate vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ holds the idle boost group off
xgm0 igmfoot mirror vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=1 nf=6 as=3.48 ad=3.48 ps=24.6 pd=24.6 $ six units, 39 uA
xgm1 igmfoot boostgate vssa vssa sky130_fd_pr__nfet_01v8 w=132 l=1 nf=66 as=38.3 ad=38.3 ps=265 pd=265 $ eleven xgm0 groups as fingers
xgsw0 igm pdb igmmid vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 as=11.6 ad=5.8 ps=41.2 pd=20.6 $ two in series for two off devices, 0.1 to 0.2 V at 500 uA during fast
xgsw1 igmmid pdb igmfoot vssa sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=2 as=11.6 ad=5.8 ps=41.2 pd=20.6 $ same as xgsw0
cwigm igm vssa 20f $ wire estimate

.ends bias_dac
