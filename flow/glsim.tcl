# Flatten the deskew register's gate netlist into cell functions read from the Liberty (sg13g2_stdcell's
# Verilog models need specify-block support that Icarus lacks), for the same bench as the RTL.
# Run by make as: LIB=<liberty> IN=<netlist.v> OUT=<flat.v> yosys -c flow/glsim.tcl
yosys -import
read_liberty -ignore_miss_func $::env(LIB)
read_verilog $::env(IN)
hierarchy -top jujcap_deskew
flatten
opt_clean
write_verilog -noattr $::env(OUT)
