* stand-in of the slice, for the command tests
.subckt fold_slice VDD VSS VIN REFLO REFHI REFBOT IBIAS OUTA_P OUTA_N OUTI_P OUTI_N OUTB_P OUTB_N
R1 VDD VSS 1meg
.ends fold_slice
