# ==============================================================================
# grid_plan.tcl : TopMetal1 strap positions of the supply grid
# ==============================================================================
# Sourced by grid.tcl, and by a bare Tcl run with no design, so it calls no
# OpenROAD command. Positions are in database units from the left core edge.
namespace eval grid {}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# a strap of 3.10 um holds three TopVia1 cuts (0.42 um cut, spacing and
# TopMetal1 enclosure), where 2.20 um holds two
set grid::strap_width   3.10
set grid::strap_gap     2.00        ;# VDD strap to VSS strap, edge to edge
set grid::strap_spacing 1.64        ;# TopMetal1 SPACING in the kit's LEF
set grid::max_pitch     14.0        ;# straps of one net
set grid::max_end       7.0         ;# row end to the centre of the nearest strap
set grid::grid_step     0.005       ;# manufacturing grid of the kit

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
proc grid::units {microns dbu} {
    return [expr {round($microns * $dbu)}]
}

proc grid::microns {units dbu} {
    return [expr {double($units) / $dbu}]
}

proc grid::printed {units dbu} {
    return [format %.3f [grid::microns $units $dbu]]
}

proc grid::whole {value} {
    return [string is entier -strict $value]
}

# sizes in database units
proc grid::sizes {dbu} {
    variable strap_width
    variable strap_gap
    variable strap_spacing
    variable max_pitch
    variable max_end
    variable grid_step

    if {![grid::whole $dbu] || $dbu <= 0} {
        error "grid: '$dbu' is not a positive whole number of database units per micron"
    }
    set step [grid::units $grid_step $dbu]
    if {$step < 1 || abs($step - $grid_step * $dbu) > 1e-6} {
        error "grid: the $grid_step um grid is not a whole number of database units at $dbu a micron"
    }
    set width [grid::units $strap_width $dbu]
    set gap   [grid::units $strap_gap $dbu]
    if {$width % (2 * $step) != 0 || $gap % $step != 0} {
        error "grid: a strap of $strap_width um and a gap of $strap_gap um put strap edges off the grid"
    }
    set shift [expr {$width + $gap}]
    set pair  [expr {$width + $shift}]

    # pdngen checks the pitch of one stripe against the room both nets need;
    # it drops a strap of a later stripe whose spacing halo meets the halo of
    # another net's strap, so pairs of two stripes stand further apart
    set room  [expr {2 * $shift}]
    set apart [expr {$pair + 2 * [grid::units $strap_spacing $dbu] + $step}]
    return [dict create step $step width $width half [expr {$width / 2}] shift $shift pair $pair \
        pitch [grid::units $max_pitch $dbu] end [grid::units $max_end $dbu] room $room apart $apart]
}

# ------------------------------------------------------------------------------
# Strap plan
# ------------------------------------------------------------------------------
# VDD and VSS straps go in pairs, VDD first, the first VDD strap half a
# strap from the left core edge and the last VSS strap half a strap from the
# right one. Each pair is rounded onto the grid on its own, so no rounding
# adds up across the core. In cores of five gaps or fewer, unequal gaps can
# be too narrow to part two stripes, so there the first gap parts them.
proc grid::plan {core_width dbu} {
    variable max_pitch
    variable max_end
    variable grid_step

    set sizes [grid::sizes $dbu]
    dict with sizes {}
    if {![grid::whole $core_width]} {
        error "grid: core width '$core_width' is not a whole number of database units"
    }
    if {$core_width <= 0 || $core_width % $step != 0} {
        error "grid: core width $core_width is not a positive multiple of the $grid_step um grid"
    }
    set microns [grid::printed $core_width $dbu]

    # fewest gaps keeping the pitch
    set span [expr {$core_width - $pair}]
    if {$span < 0} {
        error "grid: a core $microns um wide holds no strap pair, which is [grid::printed $pair $dbu] um wide"
    }
    set gaps [expr {max(1, ($span + $pitch - 1) / $pitch)}]

    # pair i at floor(i * span / gaps)
    set offsets {}
    for {set i 0} {$i <= $gaps} {incr i} {
        lappend offsets [expr {($i * $span) / ($gaps * $step) * $step}]
    }

    # one wider first gap
    if {[catch {grid::stripes $offsets $sizes}]} {
        set rest    [expr {($span - $apart) / (($gaps - 1) * $step) * $step}]
        set offsets [list 0]
        for {set i 0} {$i < $gaps} {incr i} {
            lappend offsets [expr {$span - ($gaps - 1 - $i) * $rest}]
        }
    }
    set widths [grid::gaps $offsets]

    # pdngen needs room for both nets between two pairs
    set least [tcl::mathfunc::min {*}$widths]
    if {$least < $room} {
        error "grid: a core $microns um wide needs strap pairs [grid::printed $least $dbu] um apart,\
            closer than the [grid::printed $room $dbu] um pdngen allows"
    }
    set widest [tcl::mathfunc::max {*}$widths]
    if {$widest > $pitch} {
        error "grid: a core $microns um wide gives straps [grid::printed $widest $dbu] um apart,\
            more than $max_pitch um"
    }

    set vdd [lmap offset $offsets {expr {$half + $offset}}]
    set vss [lmap x $vdd {expr {$x + $shift}}]
    set ends [list [lindex $vdd 0] [lindex $vss 0] \
        [expr {$core_width - [lindex $vdd end]}] [expr {$core_width - [lindex $vss end]}]]
    foreach distance $ends {
        if {$distance > $end} {
            error "grid: a core $microns um wide leaves a row end [grid::printed $distance $dbu] um from a strap,\
                more than $max_end um"
        }
    }
    return [dict create vdd $vdd vss $vss stripes [grid::stripes $vdd $sizes]]
}

proc grid::gaps {positions} {
    return [lmap earlier [lrange $positions 0 end-1] later [lrange $positions 1 end] {
        expr {$later - $earlier}
    }]
}

# ------------------------------------------------------------------------------
# Stripes for pdngen
# ------------------------------------------------------------------------------
# One add_pdn_stripe a run of pairs at one pitch, each {offset pitch count},
# the offset placing the VDD centre of the run's first pair. pdngen refuses
# a stripe whose offset plus pair width passes the right core edge, so the
# last run holds at least two pairs; a lone pair takes the pitch to the
# next one, for pdngen's pitch check.
proc grid::stripes {vdd sizes} {
    set apart   [dict get $sizes apart]
    set widths  [grid::gaps $vdd]
    set stripes {}
    set last    [expr {[llength $vdd] - 1}]
    while {$last >= 0} {
        # longest run of one pitch
        if {$last == 0} {
            set first 0
            set pitch [lindex $widths 0]
        } else {
            set first [expr {$last - 1}]
            set pitch [lindex $widths $first]
            while {$first > 0 && [lindex $widths [expr {$first - 1}]] == $pitch} {
                incr first -1
            }
        }
        if {$first > 0 && [lindex $widths [expr {$first - 1}]] < $apart} {
            error "grid: straps at [lindex $vdd [expr {$first - 1}]] and [lindex $vdd $first] are too close\
                for two stripes, and pdngen would drop one"
        }
        set stripes [linsert $stripes 0 [list [lindex $vdd $first] $pitch [expr {$last - $first + 1}]]]
        set last [expr {$first - 1}]
    }
    return $stripes
}
