yosys -import
set liberty $::env(LIBERTY)

# the clock gates, the latches and the gates that CK reaches are kit cells placed in the RTL
read_liberty -lib $liberty
read_slang -D SYNTHESIS rtl/weald_ctrl.sv
synth -top weald_ctrl -flatten
dfflibmap -liberty $liberty

# dfflibmap gives every falling-edge flop its own clock inverter
opt_merge
opt_clean

abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_json build/weald_ctrl.json
write_verilog -noattr build/weald_ctrl.v
