Metquad bias DAC output currents into the conveyor and gm_in loads, codes 0 to 15
.include ../cells/bias_dac.spice
.include ../cells/gm_in.spice
.include rig.spice

vpd pd_drive 0 0
rpd pd_drive pd 1k
vfast fast_drive 0 0
rfast fast_drive fast 1k
vsense sense_drive 0 dc 0.9
rsense sense_drive vsense 50

xdac iref code3 code2 code1 code0 fast pd i01 i02 i03 igm vdda 0 bias_dac

* CONVEYOR BIAS DIODES
* Conveyor 1 is two cores with their ibias ports tied, so i01 feeds two diodes.
vmeas01 load01 i01 0
xload01a load01 load01 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 as=17.4 ad=13.9 ps=123 pd=98.3
xload01b load01 load01 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 as=17.4 ad=13.9 ps=123 pd=98.3
vmeas02 load02 i02 0
xload02 load02 load02 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 as=17.4 ad=13.9 ps=123 pd=98.3
vmeas03 load03 i03 0
xload03 load03 load03 vdda vdda sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=8 as=17.4 ad=13.9 ps=123 pd=98.3

* TRANSCONDUCTOR
* gm_in's output returns to a 1 kOhm load at mid-supply in place of the summing node.
vmeasgm loadgm igm 0
xgm vsense gmout loadgm fast pd vdda 0 gm_in
xloadgm gmout mid 0 adc_load

.control
set worst01 = 0
set worst02 = 0

foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op

  * against twice I02, and against code+1 units of 6.5 uA
  let error01 = 100*abs(i(vmeas01)/(2*i(vmeas02)) - 1)
  let error02 = 100*abs(i(vmeas02)/(6.5e-6*({$code}+1)) - 1)
  if error01 > $worst01
    set worst01 = "$&error01"
  end
  if error02 > $worst02
    set worst02 = "$&error02"
  end

  if $code = 0 | $code = 8 | $code = 15
    let i01_code{$code}_ua = 1e6*i(vmeas01)
    let i02_code{$code}_ua = 1e6*i(vmeas02)
    let i03_code{$code}_ua = 1e6*i(vmeas03)
    let igm_code{$code}_ua = 1e6*i(vmeasgm)
    print i01_code{$code}_ua i02_code{$code}_ua i03_code{$code}_ua igm_code{$code}_ua
  end

  * drop across each output's switch pair at full scale
  if $code = 15
    let i01_switch_drop_code15_mv = 1000*(v(i01) - v(xdac.i01c))
    let i02_switch_drop_code15_mv = 1000*(v(i02) - v(xdac.i02c))
    print i01_switch_drop_code15_mv i02_switch_drop_code15_mv
  end
end

let i01_ratio_error_pct = $worst01
let i02_unit_error_pct = $worst02
print i01_ratio_error_pct i02_unit_error_pct
.endc
.end
