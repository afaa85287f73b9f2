** a pair with its tail, two levels deep, in the form xschem writes
.subckt top VDD VSS INP INN OUTP OUTN BIAS
XPAIR VDD VSS INP INN OUTP OUTN BIAS pair
.ends

.subckt pair VDD VSS INP INN OUTP OUTN BIAS
XM1 OUTN INP S VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 m=1
XM2 OUTP INN S VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 m=1
XMT S BIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 m=1
XR1 VDD OUTN VSS sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
.ends
