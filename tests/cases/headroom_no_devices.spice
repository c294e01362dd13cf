* ==============================================================================
* headroom_no_devices.spice top cell without a MOS device
* ==============================================================================

.subckt busq vdd vss a
XCtop a vss cap_cmim w=5u l=5u
.ends busq
