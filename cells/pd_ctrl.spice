.subckt pd_ctrl pd vcm vret fast vdda vssa
.param vcm_ratio=0.47 $ vcm / vdda, also sets the decap splits; under one half for the headroom of the conveyor loop sources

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
* Core leakage pulls vcm toward vssa in power-down at ff_1v89_105 whatever the
* divider does, so the divider is switched off in power-down and the fast-start
* copy below restores vcm at release. The divider resistance is kept low enough
* that switch leakage moves vcm by under 1 mV in operation.
xdvp dividertop pd vdda vdda sky130_fd_pr__pfet_01v8_hvt w=30 l=0.15 nf=3 as=5.8 ad=5.8 ps=42.3 pd=42.3 $ about 150 Ohm, close to xdvn so vcm stays at vdda/2
xrtop dividertop vcm vssa sky130_fd_pr__res_high_po w=0.35 l={820*(1-vcm_ratio)} $ 760 kOhm in all
xrbot vcm dividerfoot vssa sky130_fd_pr__res_high_po w=0.35 l={820*vcm_ratio} $ 760 kOhm in all
xdvn dividerfoot pdb vssa vssa sky130_fd_pr__nfet_01v8 w=6 l=0.15 as=1.74 ad=1.74 ps=12.6 pd=12.6 $ about 150 Ohm, second off device in power-down
xcvp vdda vcm vdda vdda sky130_fd_pr__pfet_01v8_lvt w={40*vcm_ratio} l=10 nf=4 as=2.9 ad=2.9 ps=22 pd=22 $ split as the divider, so vcm follows supply noise at every frequency
xcvn vcm vssa vcm vcm sky130_fd_pr__pfet_01v8_lvt w={40*(1-vcm_ratio)} l=10 nf=4 as=2.9 ad=2.9 ps=22 pd=22 $ same device both ways, in its own n-well
cwvcm vcm vssa 20f $ wire estimate

* VCM RESTORE
* A low-ohm copy of the divider is switched onto vcm for the fast pulse, because
* vcm starts anywhere between vssa and vdda/2 at release. The transmission gate
* opens before the rail switches, so their skew cannot pull vcm at the end of fast.
xfbp fastbar fast vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives xftp
xfbn fastbar fast vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ with xfbp
xflp fastlate fastbar vdda vdda sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ drives xfsn and xfmp
xfln fastlate fastbar vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ with xflp
xfmp fastlatebar fastlate vdda vdda sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ drives xfsp
xfmn fastlatebar fastlate vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ with xfmp
xfsp fasttop fastlatebar vdda vdda sky130_fd_pr__pfet_01v8_hvt w=60 l=0.15 nf=6 as=11.6 ad=8.7 ps=84.6 pd=63.5 $ under 60 Ohm, so Ron mismatch with xfsn moves vcm by a few mV at most
xrft fasttop fastmid vssa sky130_fd_pr__res_high_po w=1 l={18*(1-vcm_ratio)} $ 3 kOhm, about 7 ns with the vcm decap
xrfb fastmid fastfoot vssa sky130_fd_pr__res_high_po w=1 l={18*vcm_ratio} $ splits as the divider
xfsn fastfoot fastlate vssa vssa sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 as=3.48 ad=2.32 ps=25.7 pd=17.2 $ under 60 Ohm, as xfsp
xftn vcm fast fastmid vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ transmission gate, about 200 Ohm
xftp vcm fastbar fastmid vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ transmission gate
cwfastdiv fasttop vssa 5f $ wire estimate

* VRET DECAP
* Both halves are PMOS in their own n-wells with equal C-V curves, split as the
* divider, so vret and vcm move together with supply noise.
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
xmp1 vssa ctrl up vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ narrow, so its Vsg matches the xmn2 Vgs and vret sits on vcm
xmn1 vdda ctrl down vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=2 as=2.32 ad=1.16 ps=9.16 pd=0.58 $ weak inversion, so down sits one small Vgs under vcm
xmsink down nbias vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=2 as=0.87 ad=0.87 ps=6.58 pd=6.58 $ 1.5 times the bias branch
xmn2 vdda up vret vssa sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 as=14.5 ad=11.6 ps=20.9 pd=2.32 $ about 110 uA at tt, Rout near 220 Ohm
xmp2 vssa down vret vdda sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8 as=14.5 ad=11.6 ps=20.9 pd=2.32 $ matches xmn2 for class AB
xmupd up pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output pair off
xmdnpd down pdb vdda vdda sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ output pair off
cwvret vret vssa 20f $ wire estimate

* VRET TRIM
* The level shifters and the output pair mix PMOS and NMOS, so vret sits up to 0.12 V off
* vcm at the skewed corners. An OTA servoes a 1/10 replica of the output pair onto vcm
* through the shifters' common gate; the real pair follows the replica.
xmn2r vdda up outr vssa sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ one finger of xmn2
xmp2r vssa down outr vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 as=2.32 ad=2.32 ps=16.6 pd=16.6 $ one finger of xmp2
xmot ottail pbias biastop biastop sky130_fd_pr__pfet_01v8_lvt w=4 l=2 as=1.16 ad=1.16 ps=8.58 pd=8.58 $ tail, about 10 uA
xmoa oa vcm ottail ottail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ input pair
xmob ctrl outr ottail ottail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ input pair
xmoma oa oa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xmomb ctrl oa vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ mirror load
xcctl vssa ctrl vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=10 as=2.9 ad=2.9 ps=20.6 pd=20.6 $ about 1 pF, unity gain near 20 MHz
xctrlf ctrl fast vcm vssa sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ presets ctrl to vcm during fast
xctrlpd ctrl pd vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ off in power-down

* KEEPER SWITCH
* Core leakage discharges vret and vcm in power-down at the fast corner, and the
* vdda half of the decap then draws supply current for microseconds. xvretoff takes
* both to vssa at once instead, so the power-down current settles quickly.
xvretoff vret pd vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 as=0.58 ad=0.58 ps=4.58 pd=4.58 $ 100 pF in about 30 ns
xmkn vcm pd vret vssa sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper switch, no DC current
xmkp vcm pdb vret vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 as=0.29 ad=0.29 ps=2.58 pd=2.58 $ keeper switch, no DC current

.ends pd_ctrl
