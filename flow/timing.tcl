# Routed sequencer timed at the slow and fast libraries with the flow's RCX parasitics
set platform $::env(PLATFORM_DIR)
set results $::env(RESULTS)

# DESIGN
define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# SLACK
foreach corner {slow fast} {
  foreach delay {max min} {
    puts "== $corner $delay"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4
    report_checks -scenes $corner -path_delay $delay -to [all_outputs] -group_path_count 100 \
      -endpoint_path_count 1 -format end -digits 4
  }
}
