#!/usr/bin/env tclsh
# make setup: the tools and the kit this project uses are where it expects them.
set top [file dirname [file dirname [file normalize [info script]]]]
source $top/tech/params.tcl
source $top/scripts/common.tcl
kit_or_die
set missing {}
foreach t {magic netgen xschem klayout ngspice iverilog vvp openroad sta yosys make} {
    if {[auto_execok $t] eq ""} { lappend missing $t }
}
if {$missing ne ""} { fail "missing tools on PATH: $missing" }
set flow [expr {[info exists env(FLOW_HOME)] ? $env(FLOW_HOME) : "/opt/orfs/flow"}]
if {![file exists $flow/platforms/ihp-sg13g2/config.mk]} { fail "no OpenROAD-flow-scripts ihp-sg13g2 platform under $flow" }
if {[catch {exec [python_exe] -c "import klayout.db" 2>@1} e]} { fail "[python_exe] has no klayout module" }
foreach f [list libs.tech/magic/ihp-sg13g2.magicrc libs.tech/netgen/ihp-sg13g2_setup.tcl \
        libs.tech/xschem/xschemrc libs.tech/ngspice/.spiceinit \
        libs.tech/klayout/tech/drc/run_drc.py libs.tech/klayout/tech/lvs/run_lvs.py] {
    if {![file exists $env(PDK_ROOT)/ihp-sg13g2/$f]} { puts "nokit: kit file missing: $f"; exit 1 }
}
file mkdir $top/run
puts "setup: tools and kit found (PDK_ROOT=$env(PDK_ROOT), FLOW_HOME=$flow)"
