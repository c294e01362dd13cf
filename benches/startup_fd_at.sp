* startup: supply and reference ramp from 0 in 100 ns, at the deck's codes
* ==============================================================================
* startup_fd_at.sp          busq_fd start-up at the codes that --at sets
* ==============================================================================
* The crossings sweep runs this deck at the reset, the trimmed and the top
* codes, with code_a and code_f set by --at after the .param line below.

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture_fd.inc

* ------------------------------------------------------------------------------
* Differential kick during the ramp
* ------------------------------------------------------------------------------
* As in startup_fd.sp, so a second differential state would be reached.
Ikickp 0 inp pwl(0 0 120n 0 121n 10u 130n 10u 131n 0)
Ikickn 0 inn pwl(0 0 120n 0 121n -10u 130n -10u 131n 0)

.control
set wr_vecnames
set wr_singlescale

* final values, solved apart from the ramp
alter @vramp[pwl] = [ 0 1 1 1 ]
op
wrdata startup_op_at i(voutp) i(voutn) v(xdut.xcore.nap) v(xdut.xcore.nan) v(xdut.xcore.nbp) v(xdut.xcore.nbn)
destroy all

* ramp
alter @vramp[pwl] = [ 0 0 100n 1 ]
save i(voutp) i(voutn) v(xdut.xcore.nap) v(xdut.xcore.nan) v(xdut.xcore.nbp) v(xdut.xcore.nbn)
tran 0.5n 3000n 0 0.5n
wrdata startup_tran_at i(voutp) i(voutn) v(xdut.xcore.nap) v(xdut.xcore.nan) v(xdut.xcore.nbp) v(xdut.xcore.nbn)
.endc
.end
