* startup: supply and reference ramp from 0 in 100 ns
* ==============================================================================
* startup.sp                start-up against a separate operating point
* ==============================================================================

.param code_a=8 code_f=8 iref_scale=1
.include benches/fixture.inc

.control
set wr_vecnames
set wr_singlescale

* final values, solved apart from the ramp
op
wrdata startup_op.txt i(vout) v(xdut.xcore.na) v(xdut.xcore.nb) v(xdut.xcore.xb.nc)

* Mn5 against MnB
let mn5_ua = @n.xdut.xcore.xb.xmn5.nsg13_lv_nmos[ids]*1e6
let mnb_ua = @n.xdut.xcore.xb.xmnb.nsg13_lv_nmos[ids]*1e6
let mnq1_ua = 67*@n.xdut.xcore.xq.xmq1_0.nsg13_lv_nmos[ids]*1e6
let out_dc_ua = i(vout)*1e6
print mn5_ua mnb_ua mnq1_ua out_dc_ua
destroy all

* ramp
alter @vramp[pwl] = [ 0 0 100n 1 ]
save i(vout) v(xdut.xcore.na) v(xdut.xcore.nb) v(xdut.xcore.xb.nc)
tran 0.5n 3000n 0 0.5n
wrdata startup_tran.txt i(vout) v(xdut.xcore.na) v(xdut.xcore.nb) v(xdut.xcore.xb.nc)
.endc
.end
