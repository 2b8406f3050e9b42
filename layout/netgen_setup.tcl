# ==============================================================================
# netgen_setup.tcl   Netgen set-up for the drawn cells' LVS
# ==============================================================================

source $::env(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

# ------------------------------------------------------------------ dummies
# Every dummy device has gate, source, drain and body on one net.
foreach device {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8} {
    ignore shorted $device
}

# ------------------------------------------------------------------ no merging
# The kit's set-up merges parallel and series devices, which would hide a
# finger or a resistor segment drawn in place of one schematic device. Every
# device is compared on its own instead.
foreach device {nfet_01v8 pfet_01v8 pfet_01v8_lvt res_high_po cap_mim_m3_1} {
    foreach circuit {-circuit1 -circuit2} {
        if {"sky130_fd_pr__$device" in [cells list -all $circuit]} {
            property "$circuit sky130_fd_pr__$device" parallel disable
            property "$circuit sky130_fd_pr__$device" series disable
        }
    }
}
