# ==============================================================================
# decision_latch.tcl
# NAND set-reset latch after the comparator
# ==============================================================================

source [file join [file dirname [info script]] primitives.tcl]

namespace eval decision_latch {

namespace import ::primitives::*

# Strip of a device from its diffusion to y
proc strip {x side y_from y_to} {
    set centre [expr {$x + $side * 0.22}]
    rect metal1 [expr {$centre - 0.115}] $y_from [expr {$centre + 0.115}] $y_to
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw {} {
    load decision_latch -silent
    box values 0 0 0 0

    set width  6.0
    set height 6.6

    # Columns by gate net, the set side mirrored by the reset side
    set setb_x   1.2
    set qb_x     2.4
    set q_x      3.6
    set resetb_x 4.8

    # Every device is 0.84 / 0.15, so each row has one centre line
    set nrow     1.6
    set prow     4.92
    set inputs   2.7
    set q_y      3.3
    set qb_y     3.9

    set ntop     [expr {$nrow + 0.42}]
    set nbottom  [expr {$nrow - 0.42}]
    set ptop     [expr {$prow + 0.42}]
    set pbottom  [expr {$prow - 0.42}]

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    device set_pa    sky130_fd_pr__pfet_01v8 $setb_x   $prow 0.84 0.15
    device set_pb    sky130_fd_pr__pfet_01v8 $qb_x     $prow 0.84 0.15
    device reset_pb  sky130_fd_pr__pfet_01v8 $q_x      $prow 0.84 0.15
    device reset_pa  sky130_fd_pr__pfet_01v8 $resetb_x $prow 0.84 0.15
    device set_na    sky130_fd_pr__nfet_01v8 $setb_x   $nrow 0.84 0.15
    device set_nb    sky130_fd_pr__nfet_01v8 $qb_x     $nrow 0.84 0.15
    device reset_nb  sky130_fd_pr__nfet_01v8 $q_x      $nrow 0.84 0.15
    device reset_na  sky130_fd_pr__nfet_01v8 $resetb_x $nrow 0.84 0.15

    # --------------------------------------------------------------------------
    # Wells, taps and rails
    # --------------------------------------------------------------------------

    rect nwell    0    [expr {$pbottom - 0.6}]  $width                 $height

    rails $width $height

    # --------------------------------------------------------------------------
    # Sources and stacks
    # --------------------------------------------------------------------------

    strip $setb_x   -1 $ptop [expr {$height - 0.6}]
    strip $qb_x      1 $ptop [expr {$height - 0.6}]
    strip $q_x      -1 $ptop [expr {$height - 0.6}]
    strip $resetb_x  1 $ptop [expr {$height - 0.6}]
    strip $qb_x      1 0.6 $nbottom
    strip $q_x      -1 0.6 $nbottom

    # stack_s and stack_r join neighbouring strips inside the NMOS row
    rect metal1 [expr {$setb_x + 0.105}] [expr {$nrow - 0.17}] [expr {$qb_x - 0.105}]     [expr {$nrow + 0.17}]
    rect metal1 [expr {$q_x + 0.105}]    [expr {$nrow - 0.17}] [expr {$resetb_x - 0.105}] [expr {$nrow + 0.17}]

    # --------------------------------------------------------------------------
    # Gates
    # --------------------------------------------------------------------------

    foreach x [list $setb_x $qb_x $q_x $resetb_x] {
        rect locali [expr {$x - 0.085}] [expr {$ntop + 0.275}] [expr {$x + 0.085}] [expr {$pbottom - 0.32}]
    }
    mcon $setb_x   $inputs
    mcon $resetb_x $inputs
    mcon $q_x      $q_y
    mcon $qb_x     $qb_y

    # --------------------------------------------------------------------------
    # Outputs
    # --------------------------------------------------------------------------

    # q: PMOS drains joined in the row, NMOS drain on the outer strip, which is
    # carried down to the block edge for the port
    set q_bridge [expr {($setb_x + $qb_x) / 2}]
    set q_drain  [expr {$setb_x - 0.22}]
    rect metal1 [expr {$setb_x + 0.105}] [expr {$prow - 0.17}] [expr {$qb_x - 0.105}] [expr {$prow + 0.17}]
    rect metal2 [expr {$q_bridge - 0.13}] $q_y [expr {$q_bridge + 0.13}] $prow
    rect metal2 [expr {$q_drain - 0.13}] 0 [expr {$q_drain + 0.13}] $q_y
    via1 $q_bridge $prow
    via1 $q_bridge $q_y
    via1 $q_drain  $nrow
    via1 $q_drain  $q_y
    rect metal1 [expr {$q_drain - 0.13}] [expr {$q_y - 0.16}] [expr {$q_x + 0.16}] [expr {$q_y + 0.16}]

    set qb_bridge [expr {($q_x + $resetb_x) / 2}]
    set qb_drain  [expr {$resetb_x + 0.22}]
    rect metal1 [expr {$q_x + 0.105}] [expr {$prow - 0.17}] [expr {$resetb_x - 0.105}] [expr {$prow + 0.17}]
    rect metal2 [expr {$qb_bridge - 0.13}] $qb_y [expr {$qb_bridge + 0.13}] $prow
    rect metal2 [expr {$qb_drain - 0.13}] 0 [expr {$qb_drain + 0.13}] $qb_y
    via1 $qb_bridge $prow
    via1 $qb_bridge $qb_y
    via1 $qb_drain  $nrow
    via1 $qb_drain  $qb_y
    rect metal1 [expr {$qb_x - 0.16}] [expr {$qb_y - 0.16}] [expr {$qb_drain + 0.13}] [expr {$qb_y + 0.16}]

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------

    rect metal1 0.17 [expr {$inputs - 0.16}] [expr {$setb_x + 0.16}] [expr {$inputs + 0.16}]
    via1 0.3 $inputs

    rect metal1 [expr {$resetb_x - 0.16}] [expr {$inputs - 0.16}] [expr {$width - 0.17}] [expr {$inputs + 0.16}]
    via1 [expr {$width - 0.3}] $inputs

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    pin setb   metal2 0 [expr {$inputs - 0.2}] 0.45 [expr {$inputs + 0.2}]
    pin resetb metal2 [expr {$width - 0.45}] [expr {$inputs - 0.2}] $width [expr {$inputs + 0.2}]
    pin q      metal2 [expr {$q_drain - 0.2}] 0 [expr {$q_drain + 0.2}] 0.4
    pin qb     metal2 [expr {$qb_drain - 0.2}] 0 [expr {$qb_drain + 0.2}] 0.4
    pin vdda   metal1 0 [expr {$height - 0.6}] $width $height
    pin vssa   metal1 0 0 $width 0.6
}

}

decision_latch::draw
