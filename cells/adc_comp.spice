.subckt adc_comp inp inn clk q qb a1p a1m a2p a2m nc ncas vdda vssa

* FIRST PREAMPLIFIER
* a1p, a1m, a2p and a2m are joined to the neighbouring comparators through the averaging
* resistors in adc6, so the offset of each stage is shared over several thresholds.
xp1 d1m inp s1p vssa sky130_fd_pr__nfet_01v8 w=32 l=0.6 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16 $ 19 um2 for a 1 mV pair before averaging, nfet_01v8 for its matching
xn1 d1p inn s1n vssa sky130_fd_pr__nfet_01v8 w=32 l=0.6 nf=4 as=6.96 ad=4.64 ps=49.74 pd=33.16 $ matched to xp1
xrs1p s1p t1 vssa sky130_fd_pr__res_high_po w=1 l=0.62 $ 0.6 kOhm, sets the peaking zero with xc1
xrs1n s1n t1 vssa sky130_fd_pr__res_high_po w=1 l=0.62 $ matched to xrs1p
xc1 s1p s1n sky130_fd_pr__cap_mim_m3_1 w=6.3 l=6.3 $ 80 fF, lifts the response above 100 MHz
xt1 t1 nc vssa vssa sky130_fd_pr__nfet_01v8 w=24 l=2 nf=2 as=6.96 ad=3.48 ps=49.16 pd=24.58 $ 60 uA, long for a low saturation voltage at the lowest tap
* The cascodes keep the pair drains still, so neither the buffer nor the ladder tap sees the
* Miller capacitance of the pair.
xc1p a1p ncas d1p vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ short, adds no pole below 1 GHz
xc1m a1m ncas d1m vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 as=4.64 ad=2.32 ps=33.16 pd=16.58 $ matched to xc1p
xl1p vdda a1p vssa sky130_fd_pr__res_high_po w=1 l=45 $ 15 kOhm, gain near 6 with a pole above 300 MHz
xl1m vdda a1m vssa sky130_fd_pr__res_high_po w=1 l=45 $ matched to xl1p
cw1p a1p vssa 2f $ wire estimate
cw1m a1m vssa 2f $ wire estimate

* SECOND PREAMPLIFIER
xp2 a2m a1p s2p vssa sky130_fd_pr__nfet_01v8 w=8 l=0.4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ small gate, because it loads the first stage
xn2 a2p a1m s2n vssa sky130_fd_pr__nfet_01v8 w=8 l=0.4 nf=2 as=2.32 ad=1.16 ps=17.16 pd=8.58 $ matched to xp2
xrs2p s2p t2 vssa sky130_fd_pr__res_high_po w=1 l=0.62 $ 0.6 kOhm, sets the peaking zero with xc2
xrs2n s2n t2 vssa sky130_fd_pr__res_high_po w=1 l=0.62 $ matched to xrs2p
xc2 s2p s2n sky130_fd_pr__cap_mim_m3_1 w=3.9 l=3.9 $ 30 fF, makes up the buffer roll-off
xt2 t2 nc vssa vssa sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 as=5.8 ad=2.9 ps=41.16 pd=20.58 $ 50 uA
xl2p vdda a2p vssa sky130_fd_pr__res_high_po w=1 l=48 $ 16 kOhm, both stages give about 25 before the latch
xl2m vdda a2m vssa sky130_fd_pr__res_high_po w=1 l=48 $ matched to xl2p
cw2p a2p vssa 2f $ wire estimate
cw2m a2m vssa 2f $ wire estimate

* STRONGARM
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sized for 0.3 ns regeneration at ss
xinp xp a2p tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ 4 mV latch offset, divided by the preamplifier gain
xinn xn a2m tail vssa sky130_fd_pr__nfet_01v8 w=4 l=0.3 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ matched to xinp
xnlp outn outp xp vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ longer than minimum for matching
xnln outp outn xn vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xnlp
xplp outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ same size as the NMOS
xpln outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ matched to xplp

* RESET
xrop outp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ small, resets within the 2 ns low phase
xron outn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xrop
xrxp xp clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xrop
xrxn xn clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 as=0.145 ad=0.145 ps=1.58 pd=1.58 $ as xrop

* SR LATCH
* The latch outputs drive the bottom device of each stack, whose gate load does not depend on the
* stored state. Driving the top device gave a state-dependent load and several mV of hysteresis.
xsn1 q qb sq vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small latch, loads the StrongARM lightly
xsn2 sq outn vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small latch, loads the StrongARM lightly
xsp1 q outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to the NMOS, symmetric edges
xsp2 q qb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to the NMOS, symmetric edges
xrn1 qb q rq vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small latch, loads the StrongARM lightly
xrn2 rq outp vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small latch, loads the StrongARM lightly
xrp1 qb outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to the NMOS, symmetric edges
xrp2 qb q vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ equal to the NMOS, symmetric edges

.ends
