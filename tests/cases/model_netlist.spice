* a made-up extracted core for the tests
.subckt other a b
R1 a b 1k
.ends other
.subckt core in out vssa
X1 n2 mid vssa sky130_fd_pr__res_high_po_5p73 l=3.7
X2 mid top vssa sky130_fd_pr__res_high_po_5p73 l=3.7
X3 top vssa sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X4 out n2 in vssa sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58
+ w=1 l=0.15
Cw1 n2 vssa 1e-15
Cw2 mid out 2e-15
Cw3 n2 mid 5e-15
Cw4 in vssa 7e-15
.ends core
