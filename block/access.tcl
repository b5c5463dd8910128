# ==============================================================================
# access.tcl : router access to one row cell's pins
# ==============================================================================

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
set orients  {R0 MY MX R180}
set gap      10                 ;# sites between the two instances of a row
set margin_x 24                 ;# sites from the die edge to the core
set margin_y 3                  ;# rows from the die edge to the core
set bottom   Metal2
set top      Metal5

proc fail {message} {
    puts "access: error: $message"
    exit 1
}

# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
# ACCESS_PINS names the pins put on ports, all signal pins when empty
foreach name {ACCESS_CELL ACCESS_LEF ACCESS_RUN PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
set cell   $env(ACCESS_CELL)
set run    $env(ACCESS_RUN)
set chosen [expr {[info exists env(ACCESS_PINS)] ? $env(ACCESS_PINS) : ""}]
set kit    $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set lefs   [list $kit/sg13g2_tech.lef $kit/sg13g2_stdcell.lef $env(ACCESS_LEF)]
set here   [file dirname [file normalize [info script]]]

set_thread_count 1

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------
foreach lef $lefs {
    if {![file isfile $lef]} {
        fail "no LEF $lef"
    }
    read_lef $lef
}
set db     [ord::get_db]
set dbu    [[$db getTech] getDbUnitsPerMicron]
set master [$db findMaster $cell]
if {$master eq "NULL"} {
    fail "$env(ACCESS_LEF) defines no macro $cell"
}
set site [$master getSite]
if {$site eq "NULL" || [$site getName] ne "CoreSite"} {
    fail "$cell is not on CoreSite"
}

# ------------------------------------------------------------------------------
# Netlist, one top port a pin
# ------------------------------------------------------------------------------
set pins {}
foreach mterm [$master getMTerms] {
    set name [$mterm getName]
    if {[$mterm getSigType] in {POWER GROUND}} {
        continue
    }
    if {$chosen eq "" || $name in $chosen} {
        lappend pins [list $name [string tolower [$mterm getIoType]]]
    }
}
foreach name $chosen {
    if {[lsearch -index 0 $pins $name] < 0} {
        fail "$cell has no signal pin $name"
    }
}

# structural Verilog, one instance an orientation
file mkdir $run
set verilog [file join $run access.v]
set out     [open $verilog w]
set ports   {}
set lines   {}
foreach orient $orients {
    set connections {}
    foreach pin $pins {
        lassign $pin name direction
        set port ${orient}_$name
        lappend ports $port
        lappend lines "  $direction $port;"
        lappend connections ".$name\($port\)"
    }
    lappend lines "  $cell u_$orient ([join $connections {, }]);"
}
puts $out "module access_top ([join $ports {, }]);"
puts $out [join $lines "\n"]
puts $out "endmodule"
close $out
read_verilog $verilog
link_design access_top

# ------------------------------------------------------------------------------
# Floorplan on CoreSite
# ------------------------------------------------------------------------------
set site_width  [expr {double([$site getWidth]) / $dbu}]
set row_height  [expr {double([$site getHeight]) / $dbu}]
set cell_width  [expr {double([$master getWidth]) / $dbu}]
set core_x      [expr {$margin_x * $site_width}]
set core_y      [expr {$margin_y * $row_height}]
set column      [expr {$cell_width + $gap * $site_width}]
set core_width  [expr {$column + $cell_width}]
set core_height [expr {2 * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area  [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
source [file join $here tracks.tcl]

# supplies as special nets
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ------------------------------------------------------------------------------
# Instances, fixed on the site grid
# ------------------------------------------------------------------------------
# a plain row holds R0 and MY, a flipped row MX and R180
set rows {}
foreach row [[ord::get_db_block] getRows] {
    lappend rows [list [$row getOrient] [expr {double([lindex [$row getOrigin] 1]) / $dbu}]]
}
set plain   [lindex [lsearch -inline -index 0 $rows R0] 1]
set flipped [lindex [lsearch -inline -index 0 $rows MX] 1]
if {$plain eq "" || $flipped eq ""} {
    fail "the floorplan has no plain and flipped row"
}
set places [list \
    R0   [list $core_x $plain] \
    MY   [list [expr {$core_x + $column}] $plain] \
    MX   [list $core_x $flipped] \
    R180 [list [expr {$core_x + $column}] $flipped]]
# odb calls the DEF status FIXED by the name FIRM
foreach {orient location} $places {
    place_inst -name u_$orient -location $location -orientation $orient -status FIRM
}

# ports on the die edges
if {[llength $ports] > 0} {
    place_pins -hor_layers Metal3 -ver_layers Metal2
}

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
puts "access: $cell pins [lmap pin $pins {lindex $pin 0}]"
set_routing_layers -signal $bottom-$top

# signals on Metal2 to Metal5; a cell with no signal pin has no guides to
# route, so only its pin access runs
if {[llength $pins] == 0} {
    pin_access -verbose 1
    set violations 0
} else {
    global_route
    detailed_route -output_drc [file join $run drc.rpt] -verbose 1
    set violations [drt::detailed_route_num_drvs]
}
write_def [file join $run access.def]

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------
# nets left without wires
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if {![$net isSpecial] && [$net getWire] eq "NULL"} {
        incr unrouted
    }
}
puts "access: $cell violations $violations unrouted $unrouted"
if {$violations != 0 || $unrouted != 0} {
    exit 1
}
puts "access: $cell done"
exit 0
