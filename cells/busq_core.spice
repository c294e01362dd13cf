* ==============================================================================
* busq_core.spice           drawn core: integrators and Q-setting pair
* ==============================================================================

.subckt busq_core vdd vss in out vbp vbq trim_a3 trim_a2 trim_a1 trim_a0
Xa  vdd vss in na nb out vbp vbq busq_intg_a
Xq  vdd vss na npl vbp trim_a3 trim_a2 trim_a1 trim_a0 busq_qset
Xb  vdd vss na nb np npl vbp busq_intg_b

.ends busq_core
