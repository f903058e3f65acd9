# rodivo_core for the flow: the structural netlist with the counters' RTL mapped onto the library
# by Yosys and flattened into it (yosys -c block/core/map.tcl, with RODIVO_LIB and RODIVO_NETLIST)
yosys -import

read_liberty -lib $::env(RODIVO_LIB)
read_verilog [file join [file dirname [info script]] rodivo_core.v] [file join [file dirname [info script]] counters.v]
hierarchy -check -top rodivo_core
synth -top rodivo_core -flatten

# the counters' flip-flops are the semi-static ones; the MC flip-flop's cell stays with the core
dfflibmap -liberty $::env(RODIVO_LIB) -dont_use rodivo_tspc_dff_2
abc -liberty $::env(RODIVO_LIB)
opt_clean -purge

# short names for the counters' cells and nets, and no alias of a port (Tcl has a rename of its own)
yosys rename -hide w:counters.* c:counters.*
splitnets
opt_clean -purge
yosys rename -enumerate -pattern count_%
hilomap -singleton -hicell rodivo_tiehi H -locell rodivo_tielo L
opt_clean -purge

tee -o [file rootname $::env(RODIVO_NETLIST)].stat stat -liberty $::env(RODIVO_LIB)
write_verilog -noattr -noexpr $::env(RODIVO_NETLIST)
