* power: supply current at mid-scale codes, from a transient
* ==============================================================================
* power_fd.sp               busq_fd supply power including bias
* ==============================================================================

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture_fd.inc

.control
save i(vdd) v(vdd)
tran 1n 1000n
let supply_w = i(vdd)*v(vdd)
meas tran power_w avg supply_w from=500n to=1000n
let power_mw = power_w*1e3
print power_mw
.endc
.end
