# ==============================================================================
# sampling_switch.tcl
# Top-plate sampling switch with dummies and phase inverter
# ==============================================================================

source [file join [file dirname [info script]] primitives.tcl]

namespace eval sampling_switch {

namespace import ::primitives::*

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw {} {
    load sampling_switch -silent
    box values 0 0 0 0

    set width  5.6
    set height 7.6

    # Columns: phase inverter, switch, dummies
    set phase  1.2
    set switch 2.8
    set dummy  4.2

    # NMOS tops and PMOS bottoms are aligned on the channel, whose two met1
    # tracks carry sample (lower) and sampleb (upper).
    set ntop     2.2
    set pbottom  4.4
    set sample   2.8
    set sampleb  3.4

    # --------------------------------------------------------------------------
    # Devices
    # --------------------------------------------------------------------------

    device phase_p   sky130_fd_pr__pfet_01v8     $phase  [expr {$pbottom + 0.42}] 0.84 0.15
    device phase_n   sky130_fd_pr__nfet_01v8     $phase  [expr {$ntop - 0.21}]    0.42 0.15
    device switch_p  sky130_fd_pr__pfet_01v8_lvt $switch [expr {$pbottom + 1.0}]  2    0.35
    device switch_n  sky130_fd_pr__nfet_01v8_lvt $switch [expr {$ntop - 0.5}]     1    0.5
    device dummy_p   sky130_fd_pr__pfet_01v8_lvt $dummy  [expr {$pbottom + 0.5}]  1    0.35
    device dummy_n   sky130_fd_pr__nfet_01v8_lvt $dummy  [expr {$ntop - 0.25}]    0.5  0.5

    # --------------------------------------------------------------------------
    # Wells, taps and rails
    # --------------------------------------------------------------------------

    rect nwell    0    [expr {$pbottom - 0.6}]  $width                 $height

    rails $width $height

    # --------------------------------------------------------------------------
    # Phase inverter
    # --------------------------------------------------------------------------

    # Sources to the rails
    rect metal1 [expr {$phase - 0.335}] [expr {$pbottom + 0.84}] [expr {$phase - 0.105}] [expr {$height - 0.6}]
    rect metal1 [expr {$phase - 0.335}] 0.6 [expr {$phase - 0.105}] [expr {$ntop - 0.42}]

    # Common gate on sample
    rect locali [expr {$phase - 0.085}] [expr {$ntop + 0.275}] [expr {$phase + 0.085}] [expr {$pbottom - 0.32}]
    mcon $phase $sample

    # Drains onto sampleb
    set drain [expr {$phase + 0.22}]
    rect metal2 [expr {$drain - 0.13}] [expr {$ntop - 0.21}] [expr {$drain + 0.13}] [expr {$pbottom + 0.42}]
    via1 $drain [expr {$ntop - 0.21}]
    via1 $drain [expr {$pbottom + 0.42}]
    via1 $drain $sampleb

    # --------------------------------------------------------------------------
    # Switch
    # --------------------------------------------------------------------------

    # in on the left strips, one via a device
    set input [expr {$switch - 0.36}]
    set input_y [expr {$pbottom + 1.7}]
    rect metal2 [expr {$input - 0.13}] [expr {$ntop - 0.5}] [expr {$input + 0.13}] $input_y
    via1 $input [expr {$ntop - 0.5}]
    via1 $input $input_y
    rect metal2 0 [expr {$input_y - 0.16}] $input [expr {$input_y + 0.16}]

    # Gates
    rect locali [expr {$switch - 0.085}] [expr {$ntop + 0.275}] [expr {$switch + 0.085}] $sample
    mcon $switch $sample
    rect locali [expr {$switch - 0.085}] $sampleb [expr {$switch + 0.085}] [expr {$pbottom - 0.32}]
    mcon $switch $sampleb

    # top on the right strips, joined to the dummies inside each row
    rect metal1 [expr {$switch + 0.205}] [expr {$pbottom + 0.3}] [expr {$dummy - 0.205}] [expr {$pbottom + 0.7}]
    rect metal1 [expr {$switch + 0.28}]  [expr {$ntop - 0.4}]    [expr {$dummy - 0.28}]  [expr {$ntop - 0.1}]

    # --------------------------------------------------------------------------
    # Dummies
    # --------------------------------------------------------------------------

    # Both strips of each dummy joined on the rail side
    rect metal1 [expr {$dummy - 0.435}] [expr {$pbottom + 1.0}] [expr {$dummy - 0.205}] [expr {$pbottom + 1.55}]
    rect metal1 [expr {$dummy + 0.205}] [expr {$pbottom + 1.0}] [expr {$dummy + 0.435}] [expr {$pbottom + 1.55}]
    rect metal1 [expr {$dummy - 0.435}] [expr {$pbottom + 1.35}] [expr {$dummy + 0.435}] [expr {$pbottom + 1.55}]
    rect metal1 [expr {$dummy - 0.51}]  [expr {$ntop - 1.05}]    [expr {$dummy - 0.28}]  [expr {$ntop - 0.5}]
    rect metal1 [expr {$dummy + 0.28}]  [expr {$ntop - 1.05}]    [expr {$dummy + 0.51}]  [expr {$ntop - 0.5}]
    rect metal1 [expr {$dummy - 0.51}]  [expr {$ntop - 1.05}]    [expr {$dummy + 0.51}]  [expr {$ntop - 0.85}]

    # PMOS dummy gate on sample, led out sideways from its contact past the NMOS
    # dummy gate
    set jog [expr {$dummy + 0.7}]
    set pad [expr {$pbottom - 0.32}]
    rect locali $dummy [expr {$pad - 0.085}] [expr {$jog + 0.085}] [expr {$pad + 0.085}]
    rect locali [expr {$jog - 0.085}] $sample [expr {$jog + 0.085}] [expr {$pad + 0.085}]
    mcon $jog $sample

    # NMOS dummy gate on sampleb
    rect locali [expr {$dummy - 0.085}] [expr {$ntop + 0.275}] [expr {$dummy + 0.085}] $sampleb
    mcon $dummy $sampleb

    # top across the channel on the right strips
    set top [expr {$dummy + 0.36}]
    rect metal2 [expr {$top - 0.13}] [expr {$ntop - 0.25}] [expr {$top + 0.13}] [expr {$pbottom + 0.5}]
    via1 $top [expr {$ntop - 0.25}]
    via1 $top [expr {$pbottom + 0.5}]
    set top_y [expr {($sample + $sampleb) / 2}]
    rect metal2 [expr {$top - 0.13}] [expr {$top_y - 0.16}] $width [expr {$top_y + 0.16}]

    # --------------------------------------------------------------------------
    # Channel tracks
    # --------------------------------------------------------------------------

    rect metal1 0.44 [expr {$sample - 0.16}] [expr {$jog + 0.16}] [expr {$sample + 0.16}]
    rect metal1 [expr {$drain - 0.13}] [expr {$sampleb - 0.16}] [expr {$dummy + 0.16}] [expr {$sampleb + 0.16}]
    via1 0.6 $sample
    rect metal2 0 [expr {$sample - 0.16}] 0.6 [expr {$sample + 0.16}]

    # --------------------------------------------------------------------------
    # Ports
    # --------------------------------------------------------------------------

    pin in     metal2 0 [expr {$input_y - 0.2}] 0.5 [expr {$input_y + 0.2}]
    pin top    metal2 [expr {$width - 0.5}] [expr {$top_y - 0.2}] $width [expr {$top_y + 0.2}]
    pin sample metal2 0 [expr {$sample - 0.2}] 0.5 [expr {$sample + 0.2}]
    pin vdda   metal1 0 [expr {$height - 0.6}] $width $height
    pin vssa   metal1 0 0 $width 0.6
}

}

sampling_switch::draw
