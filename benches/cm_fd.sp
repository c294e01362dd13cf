* cm: common-mode impulse into both inputs
* ==============================================================================
* cm_fd.sp                  busq_fd common-mode decay at mid-scale codes
* ==============================================================================

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture_fd.inc

* ------------------------------------------------------------------------------
* In-phase kick, 20 fC into each input
* ------------------------------------------------------------------------------
Ikickp 0 inp pwl(0 0 20n 0 21n 20u 22n 0)
Ikickn 0 inn pwl(0 0 20n 0 21n 20u 22n 0)

.control
set wr_vecnames
set wr_singlescale
save i(voutp) i(voutn)
tran 0.1n 600n 0 0.1n
wrdata cm.txt i(voutp) i(voutn)
.endc
.end
