# ==============================================================================
# pkgIndex.tcl   Package index for aveloq_measure
# ==============================================================================

package ifneeded aveloq_measure 1.0 [list source [file join $dir measure.tcl]]
