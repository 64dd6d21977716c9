.subckt cccii y x za zb zc ibias pd vdda vssa
r1 y vssa 1meg
.ends
