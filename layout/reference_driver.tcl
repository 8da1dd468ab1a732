# ==============================================================================
# reference_driver.tcl
# Bottom-plate driver cell from VREF to ground
# ==============================================================================

source [file join [file dirname [info script]] primitives.tcl]

namespace eval reference_driver {

namespace import ::primitives::*

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Nineteen copies abut side by side under each array, so the rails, the tap
# rows and the n-well run across the whole width and merge with the
# neighbours. The array's bank bus lands on out at the top edge, and the
# logic's buffer reaches in at the bottom edge.
proc draw {} {
    load reference_driver -silent
    box values 0 0 0 0

    set width  2.4
    set height 12.8

    # Devices on one column, drains on its right, in led down on the left
    set centre   1.4
    set drain    [expr {$centre + 0.36}]
    set input    0.5

    # The pull-down sits just clear of the p-tap row's li. The well's lower
    # edge is level with the generator's own well around the pull-up, because
    # a step there leaves a notch narrower than nwell.2a between abutted cells.
    set nrow     1.4
    set prow     7.4
    set gate_y   2.4
    set well_y   [expr {$prow - 4.5}]
    set ptop     [expr {$prow + 4.0}]
    set pbottom  [expr {$prow - 4.0}]
    set rail_y   [expr {$height - 0.6}]

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    device pull_up   sky130_fd_pr__pfet_01v8_lvt $centre $prow 8    0.35
    device pull_down sky130_fd_pr__nfet_01v8     $centre $nrow 0.42 0.5

    # --------------------------------------------------------------------------
    # Well, taps and rails
    # --------------------------------------------------------------------------

    # The n-tap row under the top rail ties the well to VREF. The well is kept
    # apart from the vdda wells of the core, so the pull-up has no body effect.
    rect nwell 0 $well_y $width $height

    rails $width $height

    # --------------------------------------------------------------------------
    # Sources
    # --------------------------------------------------------------------------

    set pull_up_source   [expr {$centre - 0.32}]
    set pull_down_source [expr {$centre - 0.395}]
    rect metal1 [expr {$pull_up_source - 0.115}]   $ptop [expr {$pull_up_source + 0.115}]   $rail_y
    rect metal1 [expr {$pull_down_source - 0.115}] 0.6   [expr {$pull_down_source + 0.115}] [expr {$nrow - 0.21}]

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------

    # One li strip joins the pull-down's upper contact to the pull-up's lower
    # one, picked up on met1 in the gap between the rows
    rect locali [expr {$centre - 0.085}] [expr {$nrow + 0.40}] [expr {$centre + 0.085}] [expr {$pbottom - 0.235}]
    mcon $centre $gate_y
    rect metal1 [expr {$input - 0.13}] [expr {$gate_y - 0.16}] [expr {$centre + 0.16}] [expr {$gate_y + 0.16}]
    via1 $input $gate_y
    rect metal2 [expr {$input - 0.13}] 0 [expr {$input + 0.13}] $gate_y

    # --------------------------------------------------------------------------
    # Output
    # --------------------------------------------------------------------------

    # Both drains on one met2 column up to the top edge, three vias along the
    # pull-up's strip
    rect metal2 [expr {$drain - 0.13}] $nrow [expr {$drain + 0.13}] $height
    via1 $drain $nrow
    foreach offset {-3.0 0 3.0} {
        via1 $drain [expr {$prow + $offset}]
    }

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    pin in   metal2 [expr {$input - 0.2}] 0 [expr {$input + 0.2}] 0.4
    pin out  metal2 [expr {$drain - 0.2}] [expr {$height - 0.4}] [expr {$drain + 0.2}] $height
    pin vref metal1 0 $rail_y $width $height
    pin vssa metal1 0 0 $width 0.6
}

}

reference_driver::draw
