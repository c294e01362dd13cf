* ==============================================================================
* busq_fd.spice             top level: bias, input pair and core
* ==============================================================================
* The iref pin is the untrimmed line vbq itself, as in busq.

.subckt busq_fd vdd vss iref inp inn outp outn trim_a3 trim_a2 trim_a1 trim_a0 trim_f3 trim_f2 trim_f1 trim_f0
Xbias  vdd vss iref vbp trim_f3 trim_f2 trim_f1 trim_f0 busq_bias
Xinp   vdd vss iref inp busq_input
Xinn   vdd vss iref inn busq_input
Xcore  vdd vss inp inn outp outn vbp iref trim_a3 trim_a2 trim_a1 trim_a0 busq_fd_core

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_vbp  vbp  vss 40f
Cw_iref iref vss 60f
Cw_inp  inp  vss 20f
Cw_inn  inn  vss 20f
Cw_outp outp vss 20f
Cw_outn outn vss 20f
.ends busq_fd
