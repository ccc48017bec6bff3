* cells of the run
.subckt mapli_amp VDD VSS INP INN OUT VBP VBPC VBN VBNC
C1 OUT VSS 1f
.ends
