.include cccii.spice

.subckt fcore xin hp bp lp notch i01 i02 i03 pd vcm vret vdda vssa

* CONVEYORS
* x1 sums the input, band-pass and low-pass currents, and x2 and x3 return to vret. y1 takes
* its reference from vret too, because the 1 MOhm vcm divider cannot carry y1's offset current.
xconv1 vret xin n2 hp notch i01 pd vdda vssa cccii
xconv2 n2 vret n3 xin bp i02 pd vdda vssa cccii
xconv3 n3 vret xin lp notch i03 pd vdda vssa cccii

* INTEGRATING CAPACITORS
* Five equal MIM units, C2 on four and a trim, C3 on one, for C2 = 4 C3 on the node totals.
xc2a c2top vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ unit, 0.46 pF
xc2b c2top vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ unit
xc2c c2top vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ unit
xc2d c2top vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ unit
xc2t c2top vssa sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ trim, 0.20 pF, makes up for the smaller share of parasitics on C2
xc3a c3top vssa sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ unit

* LEAD COMPENSATION
* A resistor in series with each capacitor puts a zero at 1/(Rt C) that cancels the lag of
* the z mirrors at f0. R3 is four R2 units so both zeros sit at the same frequency.
xlead2 n2 c2top vssa sky130_fd_pr__res_high_po w=6 l=3.1 $ 225 Ohm, Q(8) = 2 at tt
xlead3a n3 lead3a vssa sky130_fd_pr__res_high_po w=6 l=3.1 $ R2 unit, four in series make R3
xlead3b lead3a lead3b vssa sky130_fd_pr__res_high_po w=6 l=3.1 $ R2 unit
xlead3c lead3b lead3c vssa sky130_fd_pr__res_high_po w=6 l=3.1 $ R2 unit
xlead3d lead3c c3top vssa sky130_fd_pr__res_high_po w=6 l=3.1 $ R2 unit

* HOLD SWITCHES
* In power-down the capacitors are tied to vcm, which pd_ctrl holds at vssa then, so every
* wake-up starts from the same state. The x nodes are left to float, because the low-Vt
* x stages leak several uA at ff and 105 C.
xpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xpdn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xh2n c2top pd vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ small, its drain adds to C2
xh2p c2top pdb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n
xh3n c3top pd vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n
xh3p c3top pdb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n
xhn2n n2 pd vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n
xhn2p n2 pdb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n
xhn3n n3 pd vcm vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n
xhn3p n3 pdb vcm vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ as xh2n

* WIRE ESTIMATES
cwn2 n2 vssa 15f $ wire estimate
cwn3 n3 vssa 15f $ wire estimate
cwc2 c2top vssa 10f $ wire estimate
cwc3 c3top vssa 5f $ wire estimate
cwxin xin vssa 15f $ wire estimate
cwnotch notch vssa 10f $ wire estimate
.ends fcore
