# ==============================================================================
# grid.tcl : supply rails, TopMetal1 straps and supply pins
# ==============================================================================
# Sourced after tapcell, with VDD and VSS already global nets.
namespace eval grid {}

# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------
# a strap of 3.10 um holds three TopVia1 cuts (0.42 um cut, spacing and
# TopMetal1 enclosure), where 2.20 um holds two
set grid::rail_width  0.44
set grid::strap_width 3.10
set grid::strap_gap   2.00          ;# VDD strap to VSS strap, edge to edge
set grid::max_pitch   14.0          ;# straps of one net
set grid::max_end     7.0           ;# row end to the centre of the nearest strap
set grid::grid_step   0.01          ;# pitch and offset snapped down to this

# ------------------------------------------------------------------------------
# Strap plan
# ------------------------------------------------------------------------------
# VDD and VSS straps go in pairs: the first pair starts at the left core
# edge and the last ends at the right one, so both nets meet each row end
# within max_end
proc grid::plan {core_width} {
    variable strap_width
    variable strap_gap
    variable max_pitch
    variable max_end
    variable grid_step

    set pair  [expr {2 * $strap_width + $strap_gap}]
    set span  [expr {$core_width - $pair}]
    if {$span <= 0} {
        error "grid.tcl: a core $core_width um wide holds no strap pair"
    }
    set gaps  [expr {int(ceil($span / $max_pitch))}]
    set pitch [expr {floor($span / $gaps / $grid_step) * $grid_step}]
    set first [expr {$strap_width / 2.0}]
    set next  [expr {$first + $strap_width + $strap_gap}]
    set last  [expr {$first + $gaps * $pitch}]
    # pdngen needs room for both nets between two pairs
    if {$pitch < 2 * ($strap_width + $strap_gap)} {
        error "grid.tcl: a core $core_width um wide needs straps $pitch um apart, closer than pdngen allows"
    }
    if {$pitch > $max_pitch || $next > $max_end || $core_width - $last > $max_end} {
        error "grid.tcl: no strap plan meets a pitch of $max_pitch um and ends of $max_end um"
    }
    return [list $pitch $first [expr {$gaps + 1}]]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------
proc grid::make {} {
    variable rail_width
    variable strap_width
    variable strap_gap

    set block [ord::get_db_block]
    set dbu   [[ord::get_db_tech] getDbUnitsPerMicron]
    set core  [$block getCoreArea]
    set width [expr {double([$core dx]) / $dbu}]
    lassign [grid::plan $width] pitch first pairs

    set_voltage_domain -name CORE -power VDD -ground VSS
    define_pdn_grid -name core -voltage_domains {CORE} -starts_with POWER -pins {TopMetal1}

    # rails on the cells' Metal1 rails
    add_pdn_stripe -grid core -layer Metal1 -width $rail_width -followpins

    # straps to the die edges, where they are the supply pins; the offset
    # places the centre of the first strap
    add_pdn_stripe -grid core -layer TopMetal1 -width $strap_width -spacing $strap_gap \
        -pitch $pitch -offset $first -number_of_straps $pairs -extend_to_boundary

    # full via stacks from the rails to the straps
    add_pdn_connect -grid core -layers {Metal1 TopMetal1}

    pdngen
    puts "grid: $pairs strap pairs at a pitch of $pitch um"
}

grid::make
