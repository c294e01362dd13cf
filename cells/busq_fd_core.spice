* ==============================================================================
* busq_fd_core.spice        integrator pairs and differential Q-setting pair
* ==============================================================================

.subckt busq_fd_core vdd vss inp inn outp outn vbp vbq trim_a3 trim_a2 trim_a1 trim_a0
Xa  vdd vss inp inn nap nan nbp nbn outp outn vbp vbq busq_fd_intg_a
Xq  vdd vss nap nan vbp trim_a3 trim_a2 trim_a1 trim_a0 busq_fd_qset
Xb  vdd vss nap nan nbp nbn vbp busq_fd_intg_b

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
Cw_nap  nap  vss 60f
Cw_nan  nan  vss 60f
Cw_nbp  nbp  vss 60f
Cw_nbn  nbn  vss 60f
Cw_vbp  vbp  vss 80f
.ends busq_fd_core
