.include cccii.spice
.include zcopy.spice

.subckt fcore xin hp bp lp i01 i02 i03 pd vcm vret vdda vssa

* CONVEYORS
* x1 sums the input, band-pass and low-pass currents, and x2 and x3 return to vret. y1 takes
* its reference from vret too, because the 1 MOhm vcm divider cannot carry y1's offset current.
* Conveyor 1 is two cores in parallel at twice the bias, so it carries Q times the input at
* the density of the others.
xconv1a vret xin pdg1 vcp1 ndg1 vcn1 i01 pd vdda vssa cccii
xconv1b vret xin pdg1 vcp1 ndg1 vcn1 i01 pd vdda vssa cccii
xconv2 n2 vret pdg2 vcp2 ndg2 vcn2 i02 pd vdda vssa cccii
xconv3 n3 vret pdg3 vcp3 ndg3 vcn3 i03 pd vdda vssa cccii

* Z COPIES
* Every copy is a direct copy of the current leaving its x port, so the loop signs
* need no inverting mirror.
xz1c2a n2 pdg1 vcp1 ndg1 vcn1 vdda vssa zcopy
xz1c2b n2 pdg1 vcp1 ndg1 vcn1 vdda vssa zcopy
xz1hpa hp pdg1 vcp1 ndg1 vcn1 vdda vssa zcopy
xz1hpb hp pdg1 vcp1 ndg1 vcn1 vdda vssa zcopy
xz2c3 n3 pdg2 vcp2 ndg2 vcn2 vdda vssa zcopy
xz2x1 xin pdg2 vcp2 ndg2 vcn2 vdda vssa zcopy
xz2bp bp pdg2 vcp2 ndg2 vcn2 vdda vssa zcopy
xz3x1 xin pdg3 vcp3 ndg3 vcn3 vdda vssa zcopy
xz3lp lp pdg3 vcp3 ndg3 vcn3 vdda vssa zcopy

* INTEGRATING CAPACITORS
* Equal MIM units, nine on C2 and two on C3. C3's node carries relatively more of the
* loop gates, drains and wiring, so 9 to 2 on the MIM gives about 4 to 1 on the node totals.
xc2u0 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit, 0.22 pF, sized for f0 at code 15 at the slow corners
xc2u1 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u2 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u3 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u4 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u5 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u6 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u7 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc2u8 c2top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc3u0 c3top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit
xc3u1 c3top vssa sky130_fd_pr__cap_mim_m3_1 w=10.2 l=10.2 $ unit

* LEAD COMPENSATION
* A resistor in series with each capacitor puts a zero at 1/(Rt C) that cancels the lag of
* the z mirrors at f0. R3 is four R2 units so both zeros sit at the same frequency.
xlead2 n2 c2top vssa sky130_fd_pr__res_high_po w=5.73 l=3.7 $ about 280 Ohm, set on the extracted core: Q(8) near 2 at tt, the code-15 ring at ff_1v89_105 under 3; the widest drawn width
xlead3a n3 lead3a vssa sky130_fd_pr__res_high_po w=5.73 l=3.7 $ R2 unit, four in series make R3
xlead3b lead3a lead3b vssa sky130_fd_pr__res_high_po w=5.73 l=3.7 $ R2 unit
xlead3c lead3b lead3c vssa sky130_fd_pr__res_high_po w=5.73 l=3.7 $ R2 unit
xlead3d lead3c c3top vssa sky130_fd_pr__res_high_po w=5.73 l=3.7 $ R2 unit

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
.ends fcore
