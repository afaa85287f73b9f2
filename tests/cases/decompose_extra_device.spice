* the flat stand-in with one device that no schematic device matches (X8)
.subckt fold_slice VDD VSS VIN REFLO REFHI REFBOT IBIAS OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N
X0 OUTA_N VIN xfa_s VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X1 xfa_s VIN OUTA_N VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X2 OUTA_P t0 xfa_s VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X3 OUTA_P t0 xfa_s VSS sky130_fd_pr__nfet_01v8_lvt
+ w=5 l=2
X4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
X5 VDD OUTA_P VSS sky130_fd_pr__res_high_po_0p69 l=4.2
X6 OUTA_N VDD VSS sky130_fd_pr__res_high_po_0p69 l=4.2
X7 VSS VSS VSS sky130_fd_pr__res_high_po_0p69 l=4.2
X8 OUTA_P t1 xfa_s VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=2
I0 xfa_s VSS 100u
R0 REFLO t0 10k
R1 t0 t1 10k
R2 t1 REFHI 620k
C0 OUTA_P VSS 1p
C1 OUTA_N VSS 1p
C2 t0 xfa_s 2.1e-15
R3 OUTI_P VSS 10k
R4 OUTI_N VSS 10k
R5 OUTB_P VSS 10k
R6 OUTB_N VSS 10k
R7 IBIAS VSS 100k
.ends fold_slice
