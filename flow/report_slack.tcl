# ==============================================================================
# report_slack.tcl: worst setup and hold slack at each flow corner
# ==============================================================================

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

set results $::env(RESULTS_DIR)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# Slack per corner
# ------------------------------------------------------------------------------
# The timer returns a huge slack when no path is constrained, which must not
# read as a pass, so anything beyond a microsecond stops the report.

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check min_max} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $min_max]
        if {abs($slack) > 1e-6} {
            error "no constrained $check path at $corner"
        }
        puts [format "slack %s %s %.4f" $corner $check [expr {$slack * 1e9}]]
    }
}
