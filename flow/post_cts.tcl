# ==============================================================================
# post_cts.tcl        Bracket-free names for the ring clock buffers
# ==============================================================================
# The tree builder names each buffer after its clock port, as in
# clkbuf_0_ring_out[0]. OpenSTA reads such a name back from the final SPEF as a
# bus bit and drops the parasitics of every ring clock net, so the index is
# turned into a suffix here.
foreach inst [[ord::get_db_block] getInsts] {
    if {[regexp {^(.*)\[([0-9]+)\]$} [$inst getName] -> stem index]} {
        if {![$inst rename ${stem}_$index]} {
            error "cannot rename [$inst getName] to ${stem}_$index"
        }
    }
}
