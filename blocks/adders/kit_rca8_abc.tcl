# ------------------------------------------------------------------------------
# kit_rca8_abc.tcl : kit reference adder mapped by ABC
# ------------------------------------------------------------------------------
yosys -import

# Only the kit's typical Liberty is read, so ABC can map onto no Daxel cell.
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output  $::env(OUT)

read_verilog blocks/adders/rca8_add.v
synth -top rca8_add -flatten
abc -liberty $liberty
opt_clean
yosys rename rca8_add kit_rca8_abc
tee -o [file rootname $output].stat stat -liberty $liberty
write_verilog -noattr $output
