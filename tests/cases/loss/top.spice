* ==============================================================================
* top.spice                 first level of the loss walk case
* ==============================================================================

.subckt busq_fd vdd vss inp inn trim_a0
Xcore vdd vss inp inn vbp trim_a0 busq_fd_core
Xmpbias vbp vbp vdd vdd sg13_lv_pmos w=2u l=2u                 $ a diode off both nodes
.ends busq_fd
