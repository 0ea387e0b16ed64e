# ==============================================================================
# export_pwr.tcl  routed netlist with supply pins, without fillers
# ==============================================================================

read_db $::env(LOGIC_RESULTS)/6_final.odb
write_verilog -include_pwr_gnd -remove_cells {sg13g2_fill_1 sg13g2_fill_2} $::env(LOGIC_VIEW)/phase_logic_pwr.v
