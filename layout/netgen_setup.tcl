# ==============================================================================
# netgen_setup.tcl   Netgen set-up for the drawn cells' LVS
# ==============================================================================

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# ------------------------------------------------------------------ dummies
# Every dummy device has gate, source, drain and body on one net.
foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
    ignore shorted $device
}

# ------------------------------------------------------------------ wire estimates
# The schematic's estimated wire capacitors stand for what extraction adds, so
# they are left out of the comparison. signoff refuses any ideal element, so
# they must leave the schematic once its layout is listed.
ignore class c
