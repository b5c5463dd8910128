# ==============================================================================
# tracks.tcl : routing tracks from the technology LEF pitches
# ==============================================================================
# Sourced after initialize_floorplan. The platform's make_tracks.tcl swaps the
# 0.42 um and 0.48 um pitches, so it is not used.
namespace eval tracks {}

# ------------------------------------------------------------------------------
# Grid helpers
# ------------------------------------------------------------------------------
# offset in microns of a grid through origin, from the die corner
proc tracks::offset {origin corner pitch dbu} {
    return [expr {double((($origin - $corner) % $pitch + $pitch) % $pitch) / $dbu}]
}

proc tracks::microns {value dbu} {
    return [expr {double($value) / $dbu}]
}

# ------------------------------------------------------------------------------
# Tracks of every routing layer
# ------------------------------------------------------------------------------
proc tracks::make {} {
    set block [ord::get_db_block]
    set tech  [ord::get_db_tech]
    set dbu   [$tech getDbUnitsPerMicron]
    set rows  [$block getRows]
    if {[llength $rows] == 0} {
        error "tracks.tcl: the block has no rows, run initialize_floorplan first"
    }
    set die [$block getDieArea]
    lassign [[lindex $rows 0] getOrigin] row_x row_y

    # lower metals and top metals
    set lower {}
    set top   {}
    foreach layer [$tech getLayers] {
        if {[$layer getType] ne "ROUTING"} {
            continue
        }
        if {[string match TopMetal* [$layer getName]]} {
            lappend top $layer
        } else {
            lappend lower $layer
        }
    }

    # pitches across the rows and along them
    set across {}
    set along  {}
    foreach layer $lower {
        if {[$layer getDirection] eq "VERTICAL"} {
            lappend across [$layer getPitch]
        } else {
            lappend along [$layer getPitch]
        }
    }
    if {[llength [lsort -unique $across]] != 1 || [llength [lsort -unique $along]] != 1} {
        error "tracks.tcl: the lower metals do not share one vertical and one horizontal pitch"
    }
    set x_pitch [lindex $across 0]
    set y_pitch [lindex $along 0]

    # lower metals on the site grid and the row grid; each lower metal takes
    # both grids, so its tracks across the preferred direction meet the
    # tracks of the metals above and below
    set x_offset [tracks::offset $row_x [$die xMin] $x_pitch $dbu]
    set y_offset [tracks::offset $row_y [$die yMin] $y_pitch $dbu]
    foreach layer $lower {
        make_tracks [$layer getName] \
            -x_pitch  [tracks::microns $x_pitch $dbu] -x_offset $x_offset \
            -y_pitch  [tracks::microns $y_pitch $dbu] -y_offset $y_offset
    }

    # top metals as the technology LEF gives them
    foreach layer $top {
        make_tracks [$layer getName] \
            -x_pitch  [tracks::microns [$layer getPitchX] $dbu] -x_offset [tracks::microns [$layer getOffsetX] $dbu] \
            -y_pitch  [tracks::microns [$layer getPitchY] $dbu] -y_offset [tracks::microns [$layer getOffsetY] $dbu]
    }
}

tracks::make
