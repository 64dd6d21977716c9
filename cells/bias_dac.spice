.subckt bias_dac iref code3 code2 code1 code0 fast pd i01 i02 i03 igm vdda vssa

* REFERENCE
* iref enters the cascode gate node; 10 uA through rref sets the mirror Vds near 0.25 V
xrref iref mirror vssa sky130_fd_pr__res_high_po w=0.35 l=11.5 $ 25 kOhm, puts the mirror Vds 0.1 V above Vdsat
xmcref mirror iref refmid vssa sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit cascode scaled 10/6.5
xmref refmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=1 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ unit scaled 10/6.5
cwcas iref vssa 10f $ wire estimate
cwmir mirror vssa 20f $ wire estimate

* FAST-START BOOST
* A parallel copy of the reference at eight times the current runs while fast is high.
* Its resistor-fed current is only roughly right, so it is switched out well before the
* consumers need the final value and the main reference settles the rest.
xifp fastb fast vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xifn fastb fast vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xibp1 boostp fastb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xibp2 boost pd boostp vdda sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 as=0.487 ad=0.487 ps=3.94 pd=3.94
xibn1 boost fastb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xibn2 boost pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xiip boostb boost vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xiin boostb boost vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xidp boostlate boostb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xidn boostlate boostb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xilp boostlateb boostlate vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xiln boostlateb boostlate vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xmbs1 boosttop boostlateb vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=0.35 nf=4 as=6.96 ad=4.64 ps=17.7 pd=1.16 $ regular Vt, since a low-Vt PMOS leaks about 0.2 uA/um at ff 105 C
xrbf boosttop boostfeed vssa sky130_fd_pr__res_high_po w=0.69 l=18 $ about 80 uA
xmbs2 boostfeed boostlate boosthead vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=21.2 pd=0.58
xmbt1 iref boost boosthead vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6
xrbr boosthead boostmirror vssa sky130_fd_pr__res_high_po w=1.41 l=4.6 $ rref / 8 less the switch
xmbc boostmirror iref boostmid vssa sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 nf=8 as=4.35 ad=3.48 ps=12.1 pd=2.32 $ 8 x reference
xmbm boostmid boostmirror vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=1 nf=8 as=4.35 ad=3.48 ps=8.9 pd=2.32 $ 8 x reference
xmbt2 boostmirror boost mirror vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58

* POWER-DOWN
* The bench reference keeps flowing in power-down and returns through xmpdc
xmpdc iref pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xmpdm mirror pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* CODE SWITCHES
xic0p code0b code0 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xic0n code0b code0 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xie0p enable0 code0b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xie0n enable0 code0b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsp0 weight1 enable0 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn0 weight1 code0b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

xic1p code1b code1 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xic1n code1b code1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xie1p enable1 code1b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xie1n enable1 code1b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsp1 weight2 enable1 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn1 weight2 code1b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

xic2p code2b code2 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xic2n code2b code2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xie2p enable2 code2b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xie2n enable2 code2b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsp2 weight4 enable2 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn2 weight4 code2b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

xic3p code3b code3 vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xic3n code3b code3 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xie3p enable3 code3b vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26
xie3n enable3 code3b vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42
xsp3 weight8 enable3 iref vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58
xsn3 weight8 code3b vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58

* OUTPUT I01
* Units are separate w=3 l=1.5 instances, because a multi-finger device reads 10% high
* against single ones in this kit. Each weight shares one cascode.
xa0m a0 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa0c i01 iref a0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa1m0 a1 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa1c i01 weight1 a1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa2m0 a2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa2m1 a2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa2c i01 weight2 a2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 as=1.16 ad=0.58 ps=5.16 pd=0.58
xa4m0 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4m1 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4m2 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4m3 a4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa4c i01 weight4 a4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 as=1.74 ad=1.16 ps=5.74 pd=1.16
xa8m0 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m1 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m2 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m3 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m4 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m5 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m6 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8m7 a8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xa8c i01 weight8 a8 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 as=2.9 ad=2.32 ps=6.9 pd=2.32

* OUTPUT I02
xb0m b0 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb0c i02 iref b0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb1m0 b1 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb1c i02 weight1 b1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb2m0 b2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb2m1 b2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb2c i02 weight2 b2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 as=1.16 ad=0.58 ps=5.16 pd=0.58
xb4m0 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4m1 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4m2 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4m3 b4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb4c i02 weight4 b4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 as=1.74 ad=1.16 ps=5.74 pd=1.16
xb8m0 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m1 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m2 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m3 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m4 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m5 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m6 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8m7 b8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xb8c i02 weight8 b8 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 as=2.9 ad=2.32 ps=6.9 pd=2.32

* OUTPUT I03
xc0m c0 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc0c i03 iref c0 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc1m0 c1 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc1c i03 weight1 c1 vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc2m0 c2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc2m1 c2 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc2c i03 weight2 c2 vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=2 as=1.16 ad=0.58 ps=5.16 pd=0.58
xc4m0 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc4m1 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc4m2 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc4m3 c4 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc4c i03 weight4 c4 vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4 as=1.74 ad=1.16 ps=5.74 pd=1.16
xc8m0 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m1 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m2 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m3 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m4 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m5 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m6 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8m7 c8 mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xc8c i03 weight8 c8 vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=8 as=2.9 ad=2.32 ps=6.9 pd=2.32

* OUTPUT IGM
xgm0 igmmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgm1 igmmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgm2 igmmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgm3 igmmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgm4 igmmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgm5 igmmid mirror vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=1 as=0.58 ad=0.58 ps=4.58 pd=4.58
xgc igm iref igmmid vssa sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=6 as=2.32 ad=1.74 ps=6.32 pd=1.74 $ six units, 39 uA

.ends bias_dac
