# ==============================================================================
# parasitics.tcl : OpenRCX wire capacitance of the routed block
# ==============================================================================
# Run by python -m tailcheck.block pairs, which names the files below.
namespace eval parasitics {}

proc parasitics::fail {message} {
    puts "parasitics: error: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# PARASITICS_ODB is the routed block, RCX_RULES the platform's rules
foreach name {PARASITICS_ODB PARASITICS_SPEF RCX_RULES} {
    if {![info exists env($name)] || $env($name) eq ""} {
        parasitics::fail "$name is not set"
    }
}
foreach name {PARASITICS_ODB RCX_RULES} {
    if {![file isfile $env($name)]} {
        parasitics::fail "no file $env($name) ($name)"
    }
}

set_thread_count 1

# a SPEF of an earlier run must not outlive a failed one
file delete -force $env(PARASITICS_SPEF)
read_db $env(PARASITICS_ODB)

# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------
# one corner, the rules' only model, as the platform's final_report.tcl sets it
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $env(RCX_RULES)
write_spef $env(PARASITICS_SPEF)
puts "parasitics: wrote $env(PARASITICS_SPEF)"
exit 0
