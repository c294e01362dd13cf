* select: tones at f0/2, f0 and 2*f0 at mid-scale codes
* ==============================================================================
* select.sp                 channel selection at mid-scale codes
* ==============================================================================

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture.inc

* ------------------------------------------------------------------------------
* Equal tones through the Norton source
* ------------------------------------------------------------------------------
Itone20 0 in dc 0 sin(0 0.5u 20meg)
Itone40 0 in dc 0 sin(0 0.5u 40meg)
Itone80 0 in dc 0 sin(0 0.5u 80meg)

.control
set wr_vecnames
set wr_singlescale
save i(vout)
tran 0.1n 1000n 0 0.1n
wrdata select.txt i(vout)
.endc
.end
