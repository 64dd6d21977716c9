.subckt pd_ctrl pd vcm vret fast vdda vssa
.param vcm_ratio=0.5 $ vcm / vdda, also sets the decap splits

* LOGIC
xipp pdb pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xipn pdb pd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter

* FAST ONE-SHOT
xrdel pdb delay vssa sky130_fd_pr__res_high_po w=0.35 l=150 $ about 150 kOhm, 50 ns with xcdel
xcdel vssa delay vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ about 0.8 pF above Vt
xmrst delay pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ clears the delay at once when pd rises
xidp late delay vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum inverter
xidn late delay vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 as=0.122 ad=0.122 ps=1.42 pd=1.42 $ minimum inverter
xnap fastb pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum NAND
xnbp fastb late vdda vdda sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ minimum NAND
xnan fastb pdb nandmid vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ series pair, twice minimum
xnbn nandmid late vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 as=0.244 ad=0.244 ps=2.26 pd=2.26 $ series pair, twice minimum
xiop fast fastb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2.52 l=0.15 as=0.731 ad=0.731 ps=5.62 pd=5.62 $ drives bias_dac and gm_in
xion fast fastb vssa vssa sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 as=0.365 ad=0.365 ps=3.1 pd=3.1 $ with xiop
cwfast fast vssa 10f $ wire estimate

* VCM DIVIDER
* The divider is also the power-down keeper, so it stays above 1.26 MOhm at the low
* resistor corner to hold the cell under 1.5 uA at 1.89 V.
xrtop vdda vcm vssa sky130_fd_pr__res_high_po w=0.35 l={1640*(1-vcm_ratio)} $ 1.66 MOhm in all
xrbot vcm vssa vssa sky130_fd_pr__res_high_po w=0.35 l={1640*vcm_ratio} $ 1.66 MOhm in all
xcvp vdda vcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w={40*vcm_ratio} l=10 nf=4 as=2.9 ad=2.9 ps=22 pd=22 $ split as the divider, so vcm follows a supply ramp
xcvn vcm vssa vcm vcm sky130_fd_pr__pfet_01v8_lvt w={40*(1-vcm_ratio)} l=10 nf=4 as=2.9 ad=2.9 ps=22 pd=22 $ same device both ways, in its own n-well
cwvcm vcm vssa 20f $ wire estimate

* VCM RESTORE
* Core leakage drags vcm and vret toward vssa in power-down at ff_1v89_105, where the
* divider alone would take microseconds to recover. A low-ohm copy of the divider
* is switched onto vcm for the fast pulse.
xfsp fasttop fastb vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ about 80 Ohm, near xfsn
xrft fasttop vcm vssa sky130_fd_pr__res_high_po w=1 l=9 $ 3 kOhm, 6 ns with the vcm decap
xrfb vcm fastfoot vssa sky130_fd_pr__res_high_po w=1 l=9 $ same as xrft
xfsn fastfoot fast vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ about 80 Ohm, near xfsp
cwfastdiv fasttop vssa 5f $ wire estimate

* VRET DECAP
* Both halves are PMOS in their own n-wells with equal C-V curves, so that vret stays at
* vdda/2 through a supply ramp. The 100 pF would take 40 us to recover on the keeper alone.
xcrp vdda vret vdda vdda sky130_fd_pr__pfet_01v8_lvt w={1200*vcm_ratio} l=10 nf=60 as=87 ad=87 ps=38 pd=17.4 $ 50 pF
xcrn vret vssa vret vret sky130_fd_pr__pfet_01v8_lvt w={1200*(1-vcm_ratio)} l=10 nf=60 as=87 ad=87 ps=38 pd=17.4 $ 50 pF

* FOLLOWER BIAS
xmbp1 biastop pd vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.35 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ switch, small drop at 50 uA
xmbd pbias pbias biastop biastop sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ long, for matching
xrbias pbias biasfoot vssa sky130_fd_pr__res_high_po w=0.35 l=110 $ about 10 uA, set by vdda less one Vsg
xmbn1 biasfoot pdb vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ switch
xmbpu pbias pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the bias off
xmbc nbias pbias biastop biastop sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ same as xmbd
xmbnd nbias nbias vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ long, for matching
xmbnpd nbias pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ pulls the bias off

* VRET FOLLOWER
xmsrc up pbias biastop biastop sky130_fd_pr__pfet_01v8_lvt w=6 l=2 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ 1.5 times the bias branch, for Rout under 500 Ohm at ss 0 C
xmp1 vssa vcm up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ narrow, so its Vsg matches the xmn2 Vgs and vret sits on vcm
xmn1 vdda vcm down vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=9.16 pd=0.58 $ weak inversion, so down sits one small Vgs under vcm
xmsink down nbias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 1.5 times the bias branch
xmn2 vdda up vret vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 as=14.5 ad=11.6 ps=20.9 pd=2.32 $ about 110 uA at tt, Rout near 220 Ohm
xmp2 vssa down vret vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 as=14.5 ad=11.6 ps=20.9 pd=2.32 $ matches xmn2 for class AB
xmupd up pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output pair off
xmdnpd down pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output pair off
cwvret vret vssa 20f $ wire estimate

* KEEPER SWITCH
xmkn vcm pd vret vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper switch, no DC current
xmkp vcm pdb vret vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper switch, no DC current

.ends pd_ctrl
