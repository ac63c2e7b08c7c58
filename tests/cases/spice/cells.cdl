* cells of the converter tests, written for them
.SUBCKT tcell_nand2 Y A B VDD VSS
.ENDS
.SUBCKT tcell_xor2 X A B VDD VSS
.ENDS
