# ref/synth.tcl: Yosys (Tcl mode, `yosys -c ref/synth.tcl`) maps the static reference
# onto the kit's sg13g2_stdcell.  env: REF_TOP (module), REF_V (Verilog), REF_LIB (the
# kit's typical Liberty), REF_OUT (gate-level Verilog written here), REF_D (ABC's delay
# target, ps: MC(ref_abc_delay_ps)).
# Delay-oriented on purpose: Yosys's default (area) ABC script turns prefix trees into
# ripple chains; `abc -D` maps for delay, so the radix-4 tree stays a tree.
# the kit cells as black boxes with their pin directions (for check)
yosys read_liberty -lib $::env(REF_LIB)
yosys read_verilog $::env(REF_V)
yosys hierarchy -check -top $::env(REF_TOP)
yosys synth -top $::env(REF_TOP) -flatten -noabc
yosys abc -D $::env(REF_D) -liberty $::env(REF_LIB)
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys check -assert
yosys tee -o $::env(REF_OUT).stat stat -liberty $::env(REF_LIB)
yosys write_verilog -noattr -noexpr -nohex -nodec $::env(REF_OUT)
