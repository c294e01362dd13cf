* startup: supply and reference ramp from 0 in 100 ns, at A codes 0000 and 1111
* ==============================================================================
* startup_fd.sp             busq_fd start-up into one differential state
* ==============================================================================

.param code_a=0 code_f=8 iref_scale=1
.include benches/fixture_fd.inc

* ------------------------------------------------------------------------------
* Differential kick during the ramp
* ------------------------------------------------------------------------------
* A 10 uA pair held for 10 ns as the nodes reach their bias, so a second
* differential state would be reached rather than balanced away by symmetry.
Ikickp 0 inp pwl(0 0 120n 0 121n 10u 130n 10u 131n 0)
Ikickn 0 inn pwl(0 0 120n 0 121n -10u 130n -10u 131n 0)

.control
set wr_vecnames
set wr_singlescale

foreach code 0 15
  alterparam code_a = $code
  reset

  * final values, solved apart from the ramp
  alter @vramp[pwl] = [ 0 1 1 1 ]
  op
  wrdata startup_op_a$code i(voutp) i(voutn) v(xdut.xcore.nap) v(xdut.xcore.nan) v(xdut.xcore.nbp) v(xdut.xcore.nbn)
  destroy all

  * ramp
  alter @vramp[pwl] = [ 0 0 100n 1 ]
  save i(voutp) i(voutn) v(xdut.xcore.nap) v(xdut.xcore.nan) v(xdut.xcore.nbp) v(xdut.xcore.nbn)
  tran 0.5n 3000n 0 0.5n
  wrdata startup_tran_a$code i(voutp) i(voutn) v(xdut.xcore.nap) v(xdut.xcore.nan) v(xdut.xcore.nbp) v(xdut.xcore.nbn)
  destroy all
end
.endc
.end
