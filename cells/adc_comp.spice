.subckt adc_comp inp inn clk q qb vdda vssa

* PREAMPLIFIER
* Native devices keep the sources above vssa at the lowest input level (0.6 V at ss, 0 C). The
* pair is biased all the time, so its gate sees no channel-charge kick from the latch.
* The pair is kept small and each side has its own tail, joined by a degeneration resistor with
* a capacitor across it. A shared tail follows the input and couples it through the reference
* gate into the ladder taps, which cost more than half the signal at 100 MHz with the large pair.
* The capacitor puts the zero near 150 MHz and makes up the buffer and ladder losses up to 180 MHz.
xpreinp prem inp srcp vssa sky130_fd_pr__nfet_03v3_nvt w=15 l=0.9 nf=2 as=4.35 ad=2.175 ps=31.16 pd=15.58 $ small gate for low coupling, pair sigma near 3 mV
xpreinn prep inn srcn vssa sky130_fd_pr__nfet_03v3_nvt w=15 l=0.9 nf=2 as=4.35 ad=2.175 ps=31.16 pd=15.58 $ matched to xpreinp
xloadp vdda prep vssa sky130_fd_pr__res_high_po w=0.35 l=47 $ 44 kOhm, gain near 3 with the degeneration
xloadm vdda prem vssa sky130_fd_pr__res_high_po w=0.35 l=47 $ matched to xloadp
xtailp srcp vssa vssa sky130_fd_pr__res_high_po w=0.35 l=96.2 $ 90 kOhm, 8 uA a side at mid-supply
xtailn srcn vssa vssa sky130_fd_pr__res_high_po w=0.35 l=96.2 $ matched to xtailp
xdegen srcp srcn vssa sky130_fd_pr__res_high_po w=0.35 l=10 $ 10 kOhm, twice the source resistance of a side
xcdegen srcp srcn sky130_fd_pr__cap_mim_m3_1 w=7.2 l=7.2 $ 110 fF, zero near 150 MHz
cwprep prep vssa 2f $ wire estimate
cwprem prem vssa 2f $ wire estimate

* STRONGARM
xtail tail clk vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ sized for 0.3 ns regeneration at ss
xinp xp prep tail vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ small, to limit kick into the preamplifier
xinn xn prem tail vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.2 as=0.435 ad=0.435 ps=3.58 pd=3.58 $ matched to xinp
xnlp outn outp xp vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ minimum length for fast regeneration
xnln outp outn xn vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xnlp
xplp outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ same size as the NMOS, restores vdda levels
xpln outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ matched to xplp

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
