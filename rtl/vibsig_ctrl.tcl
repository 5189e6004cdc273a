yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

read_liberty -lib $liberty
read_slang rtl/vibsig_ctrl.sv --top vibsig_ctrl
synth -top vibsig_ctrl -flatten

# map the flops first, so abc merges the inverters that dfflibmap adds
dfflibmap -liberty $liberty
opt
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

check -assert
stat -liberty $liberty
write_json $output
