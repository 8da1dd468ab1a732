# ==============================================================================
# clock_buffer.tcl
# Comparator clock gate and reset delay chain
# ==============================================================================

source [file join [file dirname [info script]] primitives.tcl]

namespace eval clock_buffer {

namespace import ::primitives::*

# Met1 strip from a source to its rail
proc strip {centre y_from y_to} {
    rect metal1 [expr {$centre - 0.115}] $y_from [expr {$centre + 0.115}] $y_to
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw {} {
    load clock_buffer -silent
    box values 0 0 0 0

    set width  23.6
    set height 6.8

    # NMOS tops and PMOS bottoms are aligned on the channel. Its lowest track
    # carries the chain from stage to stage, the others clkc and clk.
    set ntop     2.1
    set pbottom  4.5
    set chain_y  2.7
    set clkc_y   3.3
    set clk_y    3.9
    set prail    [expr {$height - 0.6}]

    # Gate columns
    set enable_x {1.8 4.8 7.8 10.8}
    set nand2_b  13.0
    set nand2_a  14.2
    set nand1_a  15.4
    set nand1_b  16.6
    set delay2_x 18.8
    set delay1_x 21.8

    # --------------------------------------------------------------------------
    # Wells, taps and rails
    # --------------------------------------------------------------------------

    rect nwell    0    [expr {$pbottom - 0.6}]  $width                 $height

    rails $width $height

    # --------------------------------------------------------------------------
    # Long-channel inverters
    # --------------------------------------------------------------------------

    # One column a stage, each output led along the chain track to the next
    # gate. Sources sit on the side away from the output.
    set stages [list \
        enable1 [lindex $enable_x 0]  1 [lindex $enable_x 1] $chain_y \
        enable2 [lindex $enable_x 1]  1 [lindex $enable_x 2] $chain_y \
        enable3 [lindex $enable_x 2]  1 [lindex $enable_x 3] $chain_y \
        enable4 [lindex $enable_x 3]  1 $nand2_b             $chain_y \
        delay1  $delay1_x            -1 $delay2_x            $clk_y   \
        delay2  $delay2_x            -1 $nand1_b             $chain_y]

    set nrow [expr {$ntop - 0.21}]
    set prow [expr {$pbottom + 0.21}]
    foreach {name x side next input_y} $stages {
        device ${name}_p sky130_fd_pr__pfet_01v8 $x $prow 0.42 2
        device ${name}_n sky130_fd_pr__nfet_01v8 $x $nrow 0.42 2

        set source [expr {$x - $side * 1.145}]
        strip $source [expr {$pbottom + 0.42}] $prail
        strip $source 0.6 [expr {$ntop - 0.42}]

        rect locali [expr {$x - 0.085}] [expr {$ntop + 0.275}] [expr {$x + 0.085}] [expr {$pbottom - 0.32}]
        mcon $x $input_y

        set drain [expr {$x + $side * 1.145}]
        rect metal2 [expr {$drain - 0.13}] $nrow [expr {$drain + 0.13}] $prow
        via1 $drain $nrow
        via1 $drain $prow
        via1 $drain $chain_y

        set left  [expr {min($drain - 0.13, $next - 0.16)}]
        set right [expr {max($drain + 0.13, $next + 0.16)}]
        rect metal1 $left [expr {$chain_y - 0.16}] $right [expr {$chain_y + 0.16}]
    }

    # --------------------------------------------------------------------------
    # Reset gate
    # --------------------------------------------------------------------------

    device nand1_pa sky130_fd_pr__pfet_01v8 $nand1_a $prow 0.42 0.15
    device nand1_pb sky130_fd_pr__pfet_01v8 $nand1_b $prow 0.42 0.15
    device nand1_na sky130_fd_pr__nfet_01v8 $nand1_a $nrow 0.42 0.15
    device nand1_nb sky130_fd_pr__nfet_01v8 $nand1_b $nrow 0.42 0.15

    strip [expr {$nand1_a - 0.22}] [expr {$pbottom + 0.42}] $prail
    strip [expr {$nand1_b + 0.22}] [expr {$pbottom + 0.42}] $prail
    strip [expr {$nand1_b + 0.22}] 0.6 [expr {$ntop - 0.42}]

    # stack1 inside the NMOS row, resetb across the PMOS drains
    rect metal1 [expr {$nand1_a + 0.105}] [expr {$nrow - 0.17}] [expr {$nand1_b - 0.105}] [expr {$nrow + 0.17}]
    rect metal1 [expr {$nand1_a + 0.105}] [expr {$prow - 0.17}] [expr {$nand1_b - 0.105}] [expr {$prow + 0.17}]

    foreach x [list $nand1_a $nand1_b] {
        rect locali [expr {$x - 0.085}] [expr {$ntop + 0.275}] [expr {$x + 0.085}] [expr {$pbottom - 0.32}]
    }
    mcon $nand1_a $clk_y
    mcon $nand1_b $chain_y

    # resetb onto the chain track towards the enable gate
    set resetb_p [expr {($nand1_a + $nand1_b) / 2}]
    set resetb_n [expr {$nand1_a - 0.22}]
    rect metal2 [expr {$resetb_p - 0.13}] $chain_y [expr {$resetb_p + 0.13}] $prow
    rect metal2 [expr {$resetb_n - 0.13}] $nrow [expr {$resetb_n + 0.13}] $chain_y
    via1 $resetb_p $prow
    via1 $resetb_p $chain_y
    via1 $resetb_n $nrow
    via1 $resetb_n $chain_y
    rect metal1 [expr {$nand2_a - 0.16}] [expr {$chain_y - 0.16}] [expr {$resetb_p + 0.13}] [expr {$chain_y + 0.16}]

    # --------------------------------------------------------------------------
    # Enable gate and driver
    # --------------------------------------------------------------------------

    set nrow [expr {$ntop - 0.5}]
    set prow [expr {$pbottom + 0.5}]
    device nand2_pb sky130_fd_pr__pfet_01v8 $nand2_b $prow 1 0.15
    device nand2_pa sky130_fd_pr__pfet_01v8 $nand2_a $prow 1 0.15
    device nand2_nb sky130_fd_pr__nfet_01v8 $nand2_b $nrow 1 0.15
    device nand2_na sky130_fd_pr__nfet_01v8 $nand2_a $nrow 1 0.15

    strip [expr {$nand2_b - 0.22}] [expr {$pbottom + 1}] $prail
    strip [expr {$nand2_a + 0.22}] [expr {$pbottom + 1}] $prail
    strip [expr {$nand2_b - 0.22}] 0.6 [expr {$ntop - 1}]

    # stack2 inside the NMOS row, clkc across the PMOS drains
    rect metal1 [expr {$nand2_b + 0.105}] [expr {$nrow - 0.17}] [expr {$nand2_a - 0.105}] [expr {$nrow + 0.17}]
    rect metal1 [expr {$nand2_b + 0.105}] [expr {$prow - 0.17}] [expr {$nand2_a - 0.105}] [expr {$prow + 0.17}]

    foreach x [list $nand2_b $nand2_a] {
        rect locali [expr {$x - 0.085}] [expr {$ntop + 0.275}] [expr {$x + 0.085}] [expr {$pbottom - 0.32}]
        mcon $x $chain_y
    }

    # clkc, with the NMOS drain carried down to the block edge for the port
    set clkc_p [expr {($nand2_b + $nand2_a) / 2}]
    set clkc_n [expr {$nand2_a + 0.22}]
    rect metal2 [expr {$clkc_p - 0.13}] $clkc_y [expr {$clkc_p + 0.13}] $prow
    rect metal2 [expr {$clkc_n - 0.13}] 0 [expr {$clkc_n + 0.13}] $clkc_y
    via1 $clkc_p $prow
    via1 $clkc_p $clkc_y
    via1 $clkc_n $nrow
    via1 $clkc_n $clkc_y
    rect metal1 [expr {$clkc_p - 0.13}] [expr {$clkc_y - 0.16}] [expr {$clkc_n + 0.13}] [expr {$clkc_y + 0.16}]

    # --------------------------------------------------------------------------
    # Inputs
    # --------------------------------------------------------------------------

    set first [lindex $enable_x 0]
    rect metal1 0.17 [expr {$chain_y - 0.16}] [expr {$first + 0.16}] [expr {$chain_y + 0.16}]
    via1 0.3 $chain_y

    rect metal1 [expr {$nand1_a - 0.16}] [expr {$clk_y - 0.16}] [expr {$width - 0.17}] [expr {$clk_y + 0.16}]
    via1 [expr {$width - 0.3}] $clk_y

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    pin clk  metal2 [expr {$width - 0.45}] [expr {$clk_y - 0.2}] $width [expr {$clk_y + 0.2}]
    pin en   metal2 0 [expr {$chain_y - 0.2}] 0.45 [expr {$chain_y + 0.2}]
    pin clkc metal2 [expr {$clkc_n - 0.2}] 0 [expr {$clkc_n + 0.2}] 0.4
    pin vdda metal1 0 $prail $width $height
    pin vssa metal1 0 0 $width 0.6
}

}

clock_buffer::draw
