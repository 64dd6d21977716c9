* SUPPLY, REFERENCE AND CODE
vdda vdda 0 {vdd}
vmid mid 0 {vdd/2}
vrefsupply refsupply 0 {vdd}
iref refsupply iref 10u
rrefout iref 0 10meg
crefout iref 0 0.5p

.param code=8
.param bit3={floor(code/8)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
vcode3 code3_drive 0 {vdd*bit3}
vcode2 code2_drive 0 {vdd*bit2}
vcode1 code1_drive 0 {vdd*bit1}
vcode0 code0_drive 0 {vdd*bit0}
rcode3 code3_drive code3 1k
rcode2 code2_drive code2 1k
rcode1 code1_drive code1 1k
rcode0 code0_drive code0 1k

* ADC INPUT MODEL
.subckt adc_load in mid vss
xterm in mid vss sky130_fd_pr__res_high_po w=1.41 l=3.13
xcap in vss sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
.ends adc_load
