* a few lines in the form of Magic's extraction of the slice
.subckt fold_slice VDD VSS VIN REFLO REFHI REFBOT IBIAS OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N
X0 OUTA_P t16 xfa_s3 VSS sky130_fd_pr__nfet_01v8_lvt as=0.725 ps=5.29 ad=0.725 pd=5.29 w=5 l=2
X1 OUTA_P VIN xfa_s2 VSS sky130_fd_pr__nfet_01v8_lvt as=0.725 ps=5.29 ad=0.725
+ pd=5.29 w=5 l=2
X2 xfa_s3 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 as=0.58 ps=4.29 ad=0.58 pd=4.29 w=4 l=4
Cw0 OUTA_P VSS 10f
Cw1 OUTA_P VIN 5e-15
Cw2 OUTA_N OUTA_P 3f
Cw3 t16 VSS 2f
.ends
