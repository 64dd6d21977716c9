.include bias_dac.spice
.include pd_ctrl.spice
.include gm_in.spice
.include fcore.spice

.subckt metquad vsense code3 code2 code1 code0 iref pd hp bp lp vdda vssa
xbias iref code3 code2 code1 code0 fast pd i01 i02 i03 igm vdda vssa bias_dac
xpower pd vcm vret fast vdda vssa pd_ctrl
xinput vsense xin igm fast pd vdda vssa gm_in
xcore xin hp bp lp i01 i02 i03 pd vcm vret vdda vssa fcore

* wire estimates between the blocks
cwxin xin vssa 6f
cwi01 i01 vssa 4f
cwi02 i02 vssa 4f
cwi03 i03 vssa 4f
cwigm igm vssa 4f
cwvcm vcm vssa 8f
cwfast fast vssa 6f
.ends metquad
