# Per-corner setup and hold of the routed vco_ctrl, 5% derate from its SDC.
# Arguments through the environment: FLOW_RESULTS (the 6_final files), PLATFORM_LIB.
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design vco_ctrl
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

# WORST PATH OF EACH GROUP, EACH CORNER
# figures.py takes the least slack under each "check" line.
foreach corner {slow fast} {
  foreach {kind delay} {setup max hold min} {
    puts "check $kind $corner"
    report_checks -path_delay $delay -corner $corner -group_path_count 1 -format full
  }
}
exit 0
