# ==============================================================================
# grid.tcl : supply rails, TopMetal1 straps and supply pins
# ==============================================================================
# Sourced after tapcell, with VDD and VSS already global nets.
source [file join [file dirname [file normalize [info script]]] grid_plan.tcl]

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
set grid::rail_width  0.44
set grid::strap_layer TopMetal1

# ------------------------------------------------------------------------------
# Strap check
# ------------------------------------------------------------------------------
# centres of the straps pdngen made, from the left core edge; pdngen drops
# a strap too close to another net's without an error
proc grid::centres {block net_name core_x} {
    variable strap_layer
    set centres {}
    set net [$block findNet $net_name]
    if {$net eq "NULL"} {
        error "grid: no net $net_name"
    }
    foreach swire [$net getSWires] {
        foreach wire [$swire getWires] {
            if {[$wire isVia] || [[$wire getTechLayer] getName] ne $strap_layer} {
                continue
            }
            lappend centres [expr {([$wire xMin] + [$wire xMax]) / 2 - $core_x}]
        }
    }
    return [lsort -integer -unique $centres]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
proc grid::make {} {
    variable rail_width
    variable strap_width
    variable strap_gap
    variable strap_spacing
    variable strap_layer

    set block [ord::get_db_block]
    set tech  [ord::get_db_tech]
    set dbu   [$tech getDbUnitsPerMicron]
    set core  [$block getCoreArea]

    # kit spacing as planned
    set layer [$tech findLayer $strap_layer]
    if {$layer eq "NULL"} {
        error "grid: the technology has no layer $strap_layer"
    }
    if {[$layer getSpacing] != [grid::units $strap_spacing $dbu]} {
        error "grid: $strap_layer spacing is [grid::printed [$layer getSpacing] $dbu] um, where the plan takes\
            $strap_spacing um"
    }
    set plan [grid::plan [$core dx] $dbu]

    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains {CORE} -starts_with POWER -pins [list $strap_layer]

    # rails on the cells' Metal1 rails
    add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins

    # straps to the die edges, where they are the supply pins; the offset
    # places the VDD centre of a stripe's first pair
    foreach stripe [dict get $plan stripes] {
        lassign $stripe offset pitch count
        add_pdn_stripe -grid core -layer $strap_layer -width $strap_width -spacing $strap_gap \
            -pitch [grid::microns $pitch $dbu] -offset [grid::microns $offset $dbu] \
            -number_of_straps $count -extend_to_boundary
    }

    # full via stacks from the rails to the straps
    add_pdn_connect -grid core -layers [list Metal1 $strap_layer]

    pdngen

    # straps where planned
    foreach net {VDD VSS} key {vdd vss} {
        set made [grid::centres $block $net [$core xMin]]
        if {$made ne [dict get $plan $key]} {
            error "grid: $net straps at {$made}, where the plan has {[dict get $plan $key]}"
        }
    }
    set pitches [grid::gaps [dict get $plan vdd]]
    puts [format "grid: %d strap pairs in %d stripes at pitches of %s to %s um" \
        [llength [dict get $plan vdd]] [llength [dict get $plan stripes]] \
        [grid::printed [tcl::mathfunc::min {*}$pitches] $dbu] [grid::printed [tcl::mathfunc::max {*}$pitches] $dbu]]
}

grid::make
