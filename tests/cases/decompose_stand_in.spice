** fold_slice stand-in for the decomposition: one pair of folder A on tap T0
.subckt fold_slice VDD VSS VIN REFLO REFHI REFBOT IBIAS OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N
XFA VDD VSS VIN T0 OUTA_P OUTA_N folder
* T0 at REFLO + 12.5 mV, the ideal input of a1, through 10k and 630k
RT0 REFLO T0 10k
RT1 T0 T1 10k
RT2 T1 REFHI 620k
CP OUTA_P VSS 1p
CN OUTA_N VSS 1p
RIP OUTI_P VSS 10k
RIN OUTI_N VSS 10k
RBP OUTB_P VSS 10k
RBN OUTB_N VSS 10k
RIB IBIAS VSS 100k
.ends

.subckt folder VDD VSS VIN R1 OUTP OUTN
XMI1 OUTN VIN S VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 m=1
XMR1 OUTP R1 S VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=10 nf=2 m=1
ITAIL S VSS 100u
XRLP OUTP VDD VSS sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
XRLN OUTN VDD VSS sky130_fd_pr__res_high_po_0p69 L=4.2 mult=1 m=1
.ends
