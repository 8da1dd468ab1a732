# ==============================================================================
# blocks.tcl
# Batch GDS build of the drawn core and its blocks
# ==============================================================================

# Magic exits 0 after an uncaught script error, so every error is caught here
# and turned into a failed exit. The core comes last, since it places the
# blocks drawn before it.
if {[catch {
    foreach block {comparator clock_buffer decision_latch sampling_switch reference_driver cdac core} {
        source layout/$block.tcl
        load $block
        gds write build/layout/$block.gds
    }
} message]} {
    puts stderr "blocks.tcl: $message\n$::errorInfo"
    exit 1
}

quit -noprompt
