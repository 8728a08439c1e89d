# spine: the block's spec, the one source of its timing numbers.  One `set SPEC(key)
# value` a line (config.mk reads single values with awk; keep them that way).
# constraint.sdc sources this file; config.mk takes the synthesis constraints from it;
# scripts/block_sta.tcl takes the sign-off corners from it; scripts/block_spec.tcl
# compares it with what the flow and the sign-off STA really used (blocks/README.md).
# Units: ns, pF.  At most 4 decimals (write_sdc writes 4).

# ---- clock (flops launch and capture on the falling edge; the domino gates evaluate
#      while clk is high and precharge while it is low) ----
set SPEC(clock)              clk
set SPEC(period)             5.0
set SPEC(uncertainty_setup)  0.05
set SPEC(uncertainty_hold)   0.05

# ---- I/O: every input but the clock and every output, relative to this clock edge ----
set SPEC(io_edge)            fall
set SPEC(input_delay)        1.0
set SPEC(output_delay)       1.0
set SPEC(driving_cell)       sg13g2_buf_2
set SPEC(driving_pin)        X
set SPEC(load)               0.01

# ---- design rules (on the design; below every Liberty limit of the cells used, so
#      they are the limits the checks apply: the least ss max_capacitance of our cells
#      is 0.0713 pF, GP of me_g1new_x1; X of me_dand2_x1 0.136) ----
set SPEC(max_transition)     0.5
set SPEC(max_capacitance)    0.07

# ---- on-chip variation: flat derates on cell and net delays, data and clock paths
#      alike (set_timing_derate -early/-late -cell_delay/-net_delay); the timing checks
#      (setup, hold) are not derated.  The flow and the sign-off STA apply them (SDC).
#      The kit has no OCV tables and ships one RC set (below), so the net derate also
#      stands in for the RC corners it lacks.  Judgement values, not kit data. ----
set SPEC(derate_cell_early)  0.95
set SPEC(derate_cell_late)   1.05
set SPEC(derate_net_early)   0.95
set SPEC(derate_net_late)    1.05

# ---- sign-off corners: MOS corner (tech/params.tcl MC(corner,<c>): model, V, T) with
#      the kit's Liberty for that corner ($PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/
#      lib/<kit_lib>.lib), our Liberty lib/<cell>_<our_lib>.lib, and an RC set. ----
set SPEC(corners)            {tt ss}
set SPEC(tt,kit_lib)         sg13g2_stdcell_typ_1p20V_25C
set SPEC(tt,our_lib)         tt
set SPEC(tt,rc)              nom
set SPEC(ss,kit_lib)         sg13g2_stdcell_slow_1p08V_125C
set SPEC(ss,our_lib)         ss
set SPEC(ss,rc)              nom

# ---- RC sets.  The ihp-sg13g2 platform of OpenROAD-flow-scripts ships ONE: the OpenRCX
#      rules $FLOW_HOME/<rules> (RCX_RULES; one model, index 0), byte for byte the kit's
#      $PDK_ROOT/ihp-sg13g2/<kit> (the kit's own flow config calls it "nom_*").  The
#      flow extracts the routed block with it into results/6_final.spef; both corners
#      read that SPEF.  (The kit's min/max Magic-derived rules are not used.) ----
set SPEC(rc,nom,rules)       platforms/ihp-sg13g2/rcx_patterns.rules
set SPEC(rc,nom,kit)         libs.tech/librelane/openrcx/IHP_rcx_patterns.rules
set SPEC(rc,nom,model)       0
