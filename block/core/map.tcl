# rodivo_core for the flow: the structural netlist with the counters' RTL mapped onto the library
# by Yosys and flattened into it (yosys -c block/core/map.tcl, with RODIVO_LIB and RODIVO_NETLIST)
yosys -import

read_liberty -lib $::env(RODIVO_LIB)
read_verilog [file join [file dirname [info script]] rodivo_core.v] [file join [file dirname [info script]] counters.v]
hierarchy -check -top rodivo_core
synth -top rodivo_core -flatten

# counter flip-flops named by their bit (counter_p0 to counter_s3), because the count bench starts each
# one from the cycle model's state
splitnets
yosys rename -wire -suffix _reg {t:$_DFF_P_} {t:$_DFFE_PP_}

# the counters' flip-flops are the semi-static ones; rodivo_tspc_dff_2 stays with the test path
dfflibmap -liberty $::env(RODIVO_LIB) -dont_use rodivo_tspc_dff_2
yosys cd rodivo_core
foreach {register width} {p 3 s 4} {
  for {set bit 0} {$bit < $width} {incr bit} {
    yosys rename "counters.$register\[$bit\]_reg" counter_$register$bit
  }
}
yosys cd ..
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
