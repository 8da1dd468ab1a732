# ==============================================================================
# primitives.tcl
# Drawing primitives shared by the layout scripts
# ==============================================================================

namespace eval primitives {
    namespace export um rect device mcon via1 rails pin pad extent
    variable ports
}

proc primitives::um {value} {
    return [format %.3fum $value]
}

proc primitives::rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# The generator places a device by its corner, so it is put back with its
# origin (the middle of the channel) at x y. The cell is named after the
# namespace of the calling block, so two blocks never share a device cell.
proc primitives::device {name model x y w l} {
    set block [namespace tail [uplevel 1 {namespace current}]]
    box values 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf 1 guard 0 viagate 0
    set generated [instance list celldef $name]
    if {$generated eq ""} {
        error "$model $name was not generated"
    }
    select cell $name
    delete
    cellname rename $generated ${block}_$name
    getcell ${block}_$name child 0 0 parent [um $x] [um $y]
    identify $name
}

proc primitives::mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect mcon   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc primitives::via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Tap rows under both rails across the whole block, vssa on met1 at the
# bottom edge and vdda at the top
proc primitives::rails {width height} {
    rect psubdiff 0.2  0.13                     [expr {$width - 0.2}]  0.44
    rect psc      0.4  0.185                    [expr {$width - 0.4}]  0.355
    rect locali   0.32 0.185                    [expr {$width - 0.32}] 0.355
    rect metal1   0    0                        $width                 0.6
    rect mcon     0.4  0.185                    [expr {$width - 0.4}]  0.355

    rect nsubdiff 0.2  [expr {$height - 0.52}]  [expr {$width - 0.2}]  [expr {$height - 0.18}]
    rect nsc      0.4  [expr {$height - 0.435}] [expr {$width - 0.4}]  [expr {$height - 0.265}]
    rect locali   0.32 [expr {$height - 0.435}] [expr {$width - 0.32}] [expr {$height - 0.265}]
    rect metal1   0    [expr {$height - 0.6}]   $width                 $height
    rect mcon     0.4  [expr {$height - 0.435}] [expr {$width - 0.4}]  [expr {$height - 0.265}]
}


# Signal pads are at least 0.4 um square, so a via2 can land on them. Each
# pad is kept by block and name for the level that wires the blocks.
proc primitives::pin {name layer x1 y1 x2 y2} {
    variable ports
    set block [namespace tail [uplevel 1 {namespace current}]]
    set ports($block,$name) [list $x1 $y1 $x2 $y2]
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
    label $name c $layer
    port make
}

proc primitives::pad {block name} {
    variable ports
    if {![info exists ports($block,$name)]} {
        error "$block has no port $name"
    }
    return $ports($block,$name)
}

# Width and height of a drawn cell in um
proc primitives::extent {cell} {
    box values 0 0 1um 1um
    set scale [lindex [box values] 2]
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [expr {double($x2 - $x1) / $scale}] [expr {double($y2 - $y1) / $scale}]]
}
