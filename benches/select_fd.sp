* select: tones at f0/2, f0 and 2*f0 in antiphase at mid-scale codes
* ==============================================================================
* select_fd.sp              busq_fd channel selection at mid-scale codes
* ==============================================================================

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture_fd.inc

* ------------------------------------------------------------------------------
* Equal tones in antiphase through the Norton sources
* ------------------------------------------------------------------------------
Itone20p 0 inp dc 0 sin(0 0.5u 20meg)
Itone40p 0 inp dc 0 sin(0 0.5u 40meg)
Itone80p 0 inp dc 0 sin(0 0.5u 80meg)
Itone20n 0 inn dc 0 sin(0 -0.5u 20meg)
Itone40n 0 inn dc 0 sin(0 -0.5u 40meg)
Itone80n 0 inn dc 0 sin(0 -0.5u 80meg)

.control
set wr_vecnames
set wr_singlescale
save i(voutp) i(voutn)
tran 0.1n 1000n 0 0.1n
wrdata select.txt i(voutp) i(voutn)
.endc
.end
