* ==============================================================================
* busq.spice                top level: bias, input stage and core
* ==============================================================================
* The iref pin is the untrimmed line vbq itself, so the pin current sets the
* reference diode directly.

.subckt busq vdd vss iref in out trim_a3 trim_a2 trim_a1 trim_a0 trim_f3 trim_f2 trim_f1 trim_f0
Xbias  vdd vss iref vbp trim_f3 trim_f2 trim_f1 trim_f0 busq_bias
Xin    vdd vss iref in busq_input
Xcore  vdd vss in out vbp iref trim_a3 trim_a2 trim_a1 trim_a0 busq_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_vbp  vbp  vss 40f
Cw_iref iref vss 40f
Cw_in   in   vss 20f
Cw_out  out  vss 20f
.ends busq
