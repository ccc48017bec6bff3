* cells of the run
.subckt mapli_bias VDD VSS VBP VBPC VBN VBNC
.ends
