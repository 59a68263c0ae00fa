# Deskew gate netlist as Liberty functions
# The cells are flattened to their Liberty functions, because the kit's Verilog models need specify
# blocks that Icarus lacks.
yosys -import
read_liberty -ignore_miss_func $::env(LIB)
read_verilog $::env(IN)
hierarchy -top jujcap_deskew
flatten
opt_clean
write_verilog -noattr $::env(OUT)
