# ==============================================================================
# place_route.tcl : place and route of the CML block
# ==============================================================================
namespace eval place_route {}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
set place_route::usage     0.55        ;# cell width over row width, end cells apart
set place_route::margin_x  10          ;# sites from the die edge to the core
set place_route::margin_y  1           ;# rows from the die edge to the core
set place_route::density   0.70
set place_route::endcap    cml_tap
set place_route::fillers   {sg13g2_fill_2 sg13g2_fill_1}
set place_route::bottom    Metal2
set place_route::top       Metal5

set place_route::here [file dirname [file normalize [info script]]]
set place_route::root [file dirname $place_route::here]

proc place_route::fail {message} {
    puts "place_route: error: $message"
    exit 1
}

set place_route::start [clock milliseconds]

proc place_route::step {name} {
    variable start
    puts [format "place_route: step %s at %.1f s" $name [expr {([clock milliseconds] - $start) / 1000.0}]]
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------
# BLOCK_NETLIST, BLOCK_DESIGN and BLOCK_OUT name the run, BLOCK_ROWS sets the
# rows (a square core when empty), BLOCK_THREADS the router threads
proc place_route::setting {name fallback} {
    global env
    return [expr {[info exists env($name)] && $env($name) ne "" ? $env($name) : $fallback}]
}
set place_route::netlist [place_route::setting BLOCK_NETLIST [file join $place_route::here cml_block.v]]
set place_route::design  [place_route::setting BLOCK_DESIGN cml_block]
set place_route::out     [place_route::setting BLOCK_OUT [file join $place_route::root build block $place_route::design]]
set place_route::rows    [place_route::setting BLOCK_ROWS ""]
set place_route::threads [place_route::setting BLOCK_THREADS 1]
foreach {name value} [list BLOCK_ROWS $place_route::rows BLOCK_THREADS $place_route::threads] {
    if {$value ne "" && !([string is integer -strict $value] && $value > 0)} {
        place_route::fail "$name is '$value', not a whole number above 0"
    }
}
if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $place_route::design]} {
    place_route::fail "design name '$place_route::design' is not a plain name"
}
set_thread_count $place_route::threads

# outputs of an earlier run must not outlive a failed one
file mkdir $place_route::out
foreach suffix {odb def gds failed.odb failed.def} {
    file delete -force [file join $place_route::out $place_route::design.$suffix]
}

# messages of the whole run, searched for pin access failures at the end
utl::teeStringBegin

# ------------------------------------------------------------------------------
# Libraries
# ------------------------------------------------------------------------------
place_route::step libraries
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
    place_route::fail "PDK_ROOT is not set"
}
set kit  $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef
set own  [lsort [glob -nocomplain -directory [file join $place_route::root lef] *.lef]]
if {[llength $own] == 0} {
    place_route::fail "no LEF in [file join $place_route::root lef]"
}
foreach lef [concat [list $kit/sg13g2_tech.lef $kit/sg13g2_stdcell.lef] $own] {
    if {![file isfile $lef]} {
        place_route::fail "no LEF $lef"
    }
    read_lef $lef
}

# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------
if {![file isfile $place_route::netlist]} {
    place_route::fail "no netlist $place_route::netlist"
}
read_verilog $place_route::netlist
link_design $place_route::design

# ------------------------------------------------------------------------------
# Floorplan on CoreSite
# ------------------------------------------------------------------------------
place_route::step floorplan
set db   [ord::get_db]
set dbu  [[$db getTech] getDbUnitsPerMicron]
set site NULL
foreach lib [$db getLibs] {
    if {[$lib findSite CoreSite] ne "NULL"} {
        set site [$lib findSite CoreSite]
    }
}
if {$site eq "NULL"} {
    place_route::fail "the kit's LEF defines no CoreSite"
}
set endcap [$db findMaster $place_route::endcap]
if {$endcap eq "NULL"} {
    place_route::fail "no LEF defines the end cell $place_route::endcap"
}

# rows wide enough for the widest cell and for the chosen usage
set total 0
set widest 0
foreach inst [[ord::get_db_block] getInsts] {
    set width  [[$inst getMaster] getWidth]
    set total  [expr {$total + $width}]
    set widest [expr {max($widest, $width)}]
}
# a square core unless the rows are given
if {$place_route::rows eq ""} {
    set place_route::rows [expr {max(1, int(round(sqrt(double($total) / $place_route::usage / [$site getHeight]))))}]
}
set ends        [expr {2 * [$endcap getWidth]}]
set row_width   [expr {max($widest, $total / $place_route::rows / $place_route::usage) + $ends}]
set row_sites   [expr {int(ceil($row_width / [$site getWidth]))}]
puts "place_route: $place_route::design $place_route::rows rows of $row_sites sites"

set site_width  [expr {double([$site getWidth]) / $dbu}]
set row_height  [expr {double([$site getHeight]) / $dbu}]
set core_x      [expr {$place_route::margin_x * $site_width}]
set core_y      [expr {$place_route::margin_y * $row_height}]
set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$place_route::rows * $row_height}]
initialize_floorplan -site CoreSite \
    -die_area  [list 0 0 [expr {$core_width + 2 * $core_x}] [expr {$core_height + 2 * $core_y}]] \
    -core_area [list $core_x $core_y [expr {$core_x + $core_width}] [expr {$core_y + $core_height}]]
source [file join $place_route::here tracks.tcl]

# end cells only, because every row cell holds its own taps
tapcell -endcap_master $place_route::endcap -endcap_prefix ENDCAP_

# every cell's supply pins on the supply nets
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ------------------------------------------------------------------------------
# Grid and pins
# ------------------------------------------------------------------------------
place_route::step grid
source [file join $place_route::here grid.tcl]
place_pins -hor_layers Metal3 -ver_layers Metal2

# ------------------------------------------------------------------------------
# Orientations
# ------------------------------------------------------------------------------
# The router finds pin access once per master and orientation, so each master
# with four instances takes all four: a plain row holds R0 and MY, a flipped
# row MX and R180. Detailed placement sets every instance to its row's
# orientation, so the mirror about Y comes after it.

# movable instances by master and row orientation, each list by name
proc place_route::by_row {} {
    set found {}
    foreach inst [lsort -command place_route::by_name [[ord::get_db_block] getInsts]] {
        if {![$inst isFixed]} {
            dict lappend found [list [[$inst getMaster] getName] [$inst getOrient]] $inst
        }
    }
    return $found
}

proc place_route::members {found master orient} {
    set key [list $master $orient]
    return [expr {[dict exists $found $key] ? [dict get $found $key] : {}}]
}

proc place_route::masters {found} {
    return [lsort -unique [lmap key [dict keys $found] {lindex $key 0}]]
}

proc place_route::by_name {a b} {
    return [string compare [$a getName] [$b getName]]
}

# the free site nearest to an instance in the rows of one orientation, as
# {x y}, or empty when no such row has room
proc place_route::free_site {inst orient} {
    set block [ord::get_db_block]
    set width [[$inst getMaster] getWidth]
    lassign [$inst getLocation] x y
    set best  ""
    foreach row [$block getRows] {
        if {[$row getOrient] ne $orient} {
            continue
        }
        lassign [$row getOrigin] row_x row_y
        set step  [[$row getSite] getWidth]
        set end   [expr {$row_x + [$row getSiteCount] * $step}]
        set taken {}
        foreach other [$block getInsts] {
            if {[lindex [$other getLocation] 1] == $row_y} {
                set left [lindex [$other getLocation] 0]
                lappend taken [list $left [expr {$left + [[$other getMaster] getWidth]}]]
            }
        }
        set from $row_x
        foreach span [concat [lsort -integer -index 0 $taken] [list [list $end $end]]] {
            lassign $span left right
            if {$left - $from >= $width} {
                set at   [expr {min(max($x, $from), $left - $width)}]
                set at   [expr {$row_x + (($at - $row_x) / $step) * $step}]
                set cost [expr {abs($at - $x) + abs($row_y - $y)}]
                if {$at >= $from && ($best eq "" || $cost < [lindex $best 2])} {
                    set best [list $at $row_y $cost]
                }
            }
            set from [expr {max($from, $right)}]
        }
    }
    return [lrange $best 0 1]
}

# while a master has more than two instances in one kind of row and fewer
# than two in the other, its last one moves to the nearest free site there
proc place_route::balance_rows {} {
    set found [place_route::by_row]
    foreach master [place_route::masters $found] {
        foreach {have lack} {R0 MX MX R0} {
            set many [place_route::members $found $master $have]
            set few  [llength [place_route::members $found $master $lack]]
            while {[llength $many] > 2 && $few < 2} {
                set inst [lindex $many end]
                set site [place_route::free_site $inst $lack]
                if {$site eq ""} {
                    break
                }
                $inst setOrient $lack
                $inst setLocation {*}$site
                set many [lrange $many 0 end-1]
                incr few
            }
        }
    }
}

# the second instance of a master in each kind of row mirrored about Y
proc place_route::flip_orients {} {
    set found [place_route::by_row]
    foreach master [place_route::masters $found] {
        foreach {orient mirrored} {R0 MY MX R180} {
            set inst [lindex [place_route::members $found $master $orient] 1]
            if {$inst ne ""} {
                lassign [$inst getLocation] x y
                $inst setOrient $mirrored
                $inst setLocation $x $y
            }
        }
    }
    set placed {}
    foreach inst [[ord::get_db_block] getInsts] {
        dict set placed [[$inst getMaster] getName] [$inst getOrient] 1
    }
    foreach master [lsort [dict keys $placed]] {
        puts "place_route: orientations $master [lsort [dict keys [dict get $placed $master]]]"
    }
}

# ------------------------------------------------------------------------------
# Placement
# ------------------------------------------------------------------------------
place_route::step placement
global_placement -density $place_route::density
detailed_placement
place_route::balance_rows
place_route::flip_orients
check_placement
filler_placement $place_route::fillers
global_connect
check_placement

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------
place_route::step routing
set_routing_layers -signal $place_route::bottom-$place_route::top
global_route
detailed_route -output_drc [file join $place_route::out drc.rpt]
set violations [drt::detailed_route_num_drvs]

# ------------------------------------------------------------------------------
# Result
# ------------------------------------------------------------------------------
set log [utl::teeStringEnd]

# nets with no wire
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {![$net isSpecial] && [$net getWire] eq "NULL" && [llength [$net getITerms]] > 0} {
        lappend unrouted [$net getName]
    }
}
set no_access [regexp -all -line {DRT-0073} $log]
set errors    [regexp -all -line {^\[ERROR } $log]
set clean     [expr {$violations == 0 && [llength $unrouted] == 0 && $no_access == 0 && $errors == 0}]
puts "place_route: violations $violations unrouted [llength $unrouted] no_access $no_access errors $errors"

# ------------------------------------------------------------------------------
# Outputs
# ------------------------------------------------------------------------------
# a block that is not clean is kept under another name for inspection
place_route::step outputs
set name [expr {$clean ? $place_route::design : "$place_route::design.failed"}]
write_db  [file join $place_route::out $name.odb]
write_def [file join $place_route::out $name.def]
if {!$clean} {
    place_route::fail "the routed block is not clean (unrouted: [join $unrouted { }]), see $name.def"
}
place_route::step done
exit 0
