* top, extracted by Magic
.subckt top VDD VSS INP INN OUTP OUTN BIAS
X0 xpair_s INP OUTN VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=1.4 ps=10.6 w=5 l=2
X1 OUTN INP xpair_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=0.7 ps=5.2 w=5 l=2
X2 OUTP INN xpair_s VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=0.7 ps=5.2 w=5 l=2
X3 xpair_s INN OUTP VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=0.7 ps=5.2 w=5 l=2
X4 VSS BIAS xpair_s VSS sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.3 as=0.9 ps=6.1 w=4 l=4
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.7 pd=5.2 as=0.7 ps=5.2 w=5 l=2
X6 OUTN VDD VSS sky130_fd_pr__res_high_po_0p69 l=4.2
C0 OUTN VSS 1.5f
.ends
