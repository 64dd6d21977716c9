.subckt cccii y x pdg vcp ndg vcn ibias pd vdda vssa

* POWER-DOWN LOGIC
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* BIAS
* The DAC sinks I0 from ibias. The loop's PMOS source gets I0, the rest run at I0/4.
xmpb ibias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 as=17.4 ad=13.9 ps=123 pd=98.3 $ long for a 2% copy error over 0.4 V of Vsd, wide for 0.12 V Vdsat
xmp1 nodea gatep vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 as=17.4 ad=13.9 ps=123 pd=98.3 $ matches xmpb
xmpn nbias ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 as=6.96 ad=3.48 ps=49.2 pd=24.6 $ I0/4
xmnb nbias nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ I0/4
xmn2 nodeb gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=20.8 l=1 nf=4 as=4.52 ad=3.02 ps=33.5 pd=22.3 $ 13% under 4 x xmnb, for the larger Vsd of xmpn against xmp1, so y sinks no current at tt

* LOOP BIAS FILTERS
* Channel noise of the bias diodes would reach y, that is the capacitor nodes, through the
* loop source and sink. Both gates see the same RC, near 16 MHz, so the DAC's own noise,
* common to both, still cancels at y.
xrfp ibias gatep vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm
xcfp vdda gatep vdda vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=4 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ with the xmp1 gate, about 1 pF
xrfn nbias gaten vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm, as xrfp
xcfn vssa gaten vssa vssa sky130_fd_pr__nfet_01v8_lvt w=10 l=8 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ with the xmn2 gate, about 1 pF

* CASCODE GATES
* Each reference is a regular-Vt diode like the cascodes, at seven times their current
* density, so the mirror keeps 1.6 overdrives of Vds in strong inversion and about 70 mV
* in weak inversion at code 0. A low-Vt reference left the code-0 mirrors in triode.
xmpcn vcn ibias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=2 as=6.96 ad=3.48 ps=49.2 pd=24.6 $ I0/4
xmncb vcn vcn vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ regular Vt as the cascodes, 7 times their density at I0/4
xmncp vcp nbias vssa vssa sky130_fd_pr__nfet_01v8_lvt w=6 l=1 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ I0/4
xmpcb vcp vcp vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.22 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ regular Vt as the cascodes, 7 times their density at I0/4

* TRANSLINEAR LOOP
* Bodies are tied to sources, each device in its own well, to keep the stack inside 1.71 V.
xm1 nodea nodea y y sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.2 pd=6.58 $ Vgs 0.69 V at ss 1.71 V 0 C and 104 uA leaves the source 0.12 V
xm2 nodeb nodeb y y sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 as=11.6 ad=9.28 ps=82.9 pd=66.3 $ shortest low-Vt PMOS, wide for Vsg 0.58 V at ss 1.71 V 0 C
xm3 pdg nodea x x sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=2 as=1.74 ad=0.87 ps=13.2 pd=6.58 $ copies xm1, Rx = 1/(gm3 + gm4)
xm4 ndg nodeb x x sky130_fd_pr__pfet_01v8_lvt w=64 l=0.35 nf=8 as=11.6 ad=9.28 ps=82.9 pd=66.3 $ copies xm2

* PMOS MIRROR DIODE
* The cascodes have their bodies on the rails; only the loop and x devices sit in wells of
* their own, which keeps the drawn core to four isolated wells a core.
xmpd pdm pdg vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=2 as=2.32 ad=1.16 ps=17.2 pd=8.58 $ narrow for the mirror pole, and its larger Vsg leaves the input cascode more room when hot
xmpdc pdg vcp pdm vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=17.2 pd=8.58 $ regular Vt, so the input cascode stays saturated above the low-Vt mirror

* NMOS MIRROR DIODE
xmnd nmd ndg vssa vssa sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.2 pd=16.6 $ shortest, for a mirror pole near 2 GHz; Vgs 0.6 V leaves xm4 0.2 V
xmndc ndg vcn nmd vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.2 pd=16.6 $ regular Vt, as xmpdc

* POWER-DOWN SWITCHES
* Two off devices in every branch. The loop gates go to y, the rest to their rails.
xoffib ibias pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, it only holds a gate line in power-down
xoffnb nbias pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, gate line only
xoffcn vcn pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, gate line only
xoffcp vcp pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, gate line only
xoffa nodea pd y vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ to y, not a rail, which would forward-bias the source-tied wells
xoffb nodeb pd y vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, gate line only
xoffpd pdg pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, gate line only
xoffnd ndg pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, gate line only
.ends cccii
