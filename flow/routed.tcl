# Usage: OMEL_RESULTS=DIR OMEL_LIBERTY=FILE OMEL_CORNER=NAME [OMEL_POWER=1] sta -no_init -exit flow/routed.tcl
# Prints one line per figure: slack, latency, delay and, with OMEL_POWER, power.
set results $::env(OMEL_RESULTS)
set corner $::env(OMEL_CORNER)

read_liberty $::env(OMEL_LIBERTY)
read_verilog $results/6_final.v
link_design omel_ctrl
read_spef $results/6_final.spef
set ::clock_tree_built 1
source [file join [file dirname [info script]] constraint.sdc]

# SLACK
puts "slack $corner setup [format %.4f [worst_slack -max]]"
puts "slack $corner hold [format %.4f [worst_slack -min]]"

# CLOCK LATENCY
# The tree's shortest and longest arrival of the rising edge at a register.
foreach clock {ref_clk fb_clk} {
    sta::redirect_string_begin
    report_clock_latency -clock $clock -digits 4
    set report [sta::redirect_string_end]
    if {![regexp {rise -> rise.*?\n\s*([-0-9.]+)\s+([-0-9.]+) latency} $report -> early late]} {
        error "no latency of $clock in: $report"
    }
    puts "latency $corner $clock $early $late"
}

# CONTROLS
# Port to port: the clock's tree, the launching flop and the gate after it.
set controls {bias_en pfd_rst pump_en preset band[0] band[1] band[2] band[3] band[4]
              div_p[0] div_p[1] div_p[2] div_p[3] div_ext[0] div_ext[1] gate_en}
foreach pin $controls {
    foreach clock {ref_clk fb_clk} {
        set found {}
        foreach side {min max} {
            set paths [find_timing_paths -from [get_clocks $clock] -to [get_ports $pin] -path_delay $side -unconstrained]
            if {[llength $paths]} {
                lappend found [get_property [lindex [get_property [lindex $paths 0] points] end] arrival]
            }
        }
        if {[llength $found] == 2} {
            puts "delay $corner $pin $clock [format %.4f [lindex $found 0]] [format %.4f [lindex $found 1]]"
        }
    }
}

# POWER
# Both clocks run at 100 MHz, as in lock, and every other input toggles in 10% of the cycles,
# which OpenSTA carries through the logic.
if {[info exists ::env(OMEL_POWER)] && $::env(OMEL_POWER)} {
    create_clock -name fb_clk -period 10.0 [get_ports fb_clk]
    set_propagated_clock [all_clocks]
    set_power_activity -input -activity 0.1
    sta::redirect_string_begin
    report_power -digits 6
    set report [sta::redirect_string_end]
    if {![regexp {\nTotal\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $report -> internal switching leakage total]} {
        error "no total in the power report: $report"
    }
    puts "power $corner $internal $switching $leakage $total"
}
