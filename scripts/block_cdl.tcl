# block_cdl.tcl: write the block's source netlist for LVS (openroad -no_init -exit).
# env: BLOCK_RUN.  Masters: the kit CDL plus our cells' CDL views (views/*.cdl).
set run $::env(BLOCK_RUN)
read_db $run/results/6_final.odb
set masters [list $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl]
foreach f [lsort [glob -nocomplain $run/views/*.cdl]] { lappend masters $f }
set top [[ord::get_db_block] getName]
write_cdl -include_fillers -masters $masters $run/lvs/${top}_top.cdl
# write_cdl writes the top subcircuit only: append the master subcircuits
set out [open $run/lvs/$top.cdl w]
foreach f [concat [list $run/lvs/${top}_top.cdl] $masters] {
  set fh [open $f]; puts $out "* ---- $f"; puts $out [read $fh]; close $fh
}
close $out
