.subckt zcopy z pdg vcp ndg vcn vdda vssa

* PMOS HALF
xmp pm pdg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=2.32 ad=1.16 ps=17.2 pd=8.58 $ equal to the mirror diode, z gain 1
xmpc z vcp pm vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.2 pd=8.58 $ equal to the diode's cascode

* NMOS HALF
xmn nm ndg vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.2 pd=16.6 $ equal to the mirror diode, z gain 1
xmnc z vcn nm vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.2 pd=16.6 $ equal to the diode's cascode
.ends zcopy
