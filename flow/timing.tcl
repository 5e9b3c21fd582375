# ============================================================================
# timing.tcl   routed duffel_logic at one Liberty corner
# ============================================================================
read_liberty $::env(DUFFEL_LIBERTY)
read_db $::env(DUFFEL_ODB)
set ::clock_tree_built 1
source $::env(DUFFEL_SDC)
read_spef $::env(DUFFEL_SPEF)
write_sdc -no_timestamp $::env(DUFFEL_WRITTEN_SDC)

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 5 -digits 4
report_checks -path_delay min -group_path_count 5 -digits 4
puts "figure setup_slack [format %.4f [sta::worst_slack -max]]"
puts "figure hold_slack [format %.4f [sta::worst_slack -min]]"

# rx_capture's falling-edge stage into the rising-edge synchroniser
set falling [all_registers -fall_clock RCLK -cells]
puts "figure falling_registers [llength $falling]"
foreach cell $falling {
    set path [find_timing_paths -from $cell -path_delay max]
    if {[llength $path] == 0} {
        error "no timed path from falling-edge register [get_full_name $cell]"
    }
    puts "falling [get_full_name $cell] [format %.4f [get_property [lindex $path 0] slack]]"
}

# ----------------------------------------------------------------------------
# TCLK to the write outputs
# ----------------------------------------------------------------------------
foreach port [get_ports TX_*] {
    foreach delay {max min} {
        set path [find_timing_paths -to $port -path_delay $delay]
        if {[llength $path] == 0} {
            continue
        }
        set arrival [get_property [lindex [get_property [lindex $path 0] points] end] arrival]
        puts "arrival [get_full_name $port] $delay [format %.4f $arrival]"
    }
}

# ----------------------------------------------------------------------------
# Cells and area
# ----------------------------------------------------------------------------
# Taps, fill and decap cells are physical only and are left out.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[regexp {tapvpwrvgnd|__fill_|__decap_} [$master getName]]} {
        continue
    }
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
}
puts "figure cells $cells"
puts "figure area_um2 [format %.1f $area]"
