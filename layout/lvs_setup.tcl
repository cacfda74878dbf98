# netgen setup for integ: the kit's rules, and dummies with every pin on one net left out
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

foreach device {sg13_hv_nmos sg13_hv_pmos rppd} {
    foreach circuit {1 2} {
        if {[lsearch [cells list -all -circuit$circuit] $device] >= 0} {
            ignore shorted "-circuit$circuit $device"
        }
    }
}
