# ==============================================================================
# sta.tcl  routed sequencer slack at the slow and fast corners
# ==============================================================================

source $::env(SEQ_VARS)

read_db $::env(RESULTS_DIR)/6_final.odb

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}

# The source SDC is read rather than the flow's copy, so that the derate
# judged is the one written down.
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# ------------------------------------------------------------------------------
# Worst slack
# ------------------------------------------------------------------------------

foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    foreach {check path} {setup max hold min} {
        set slack [sta::worst_slack_scene $scene $path]
        puts [format "slack %s %s %.6e" $corner $check $slack]
        report_checks -scenes $corner -path_delay $path -format full_clock_expanded \
            >> $::env(SEQ_REPORT)
    }
}
