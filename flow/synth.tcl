# Deskew register synthesis
yosys -import
read_slang rtl/jujcap_deskew.sv
hierarchy -check -top jujcap_deskew
synth -top jujcap_deskew -flatten
dfflibmap -liberty $::env(LIB)
abc -liberty $::env(LIB)
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $::env(LIB)
write_verilog -noattr -noexpr $::env(OUT)
