* ==============================================================================
* fixture_fd.inc            testbench around busq_fd: sources, trims, loads
* ==============================================================================

.include cells/busq_fd.spice
.include benches/fixture_common.inc

* ------------------------------------------------------------------------------
* Norton sources in antiphase
* ------------------------------------------------------------------------------
Rsp   inp 0 20k
Csp   inp 0 0.5p
Isigp 0   inp dc 0 ac 1 pwl(0 0 1n 0)
Rsn   inn 0 20k
Csn   inn 0 0.5p
Isign 0   inn dc 0 ac 1 180 pwl(0 0 1n 0)

* ------------------------------------------------------------------------------
* IP and loads
* ------------------------------------------------------------------------------
* Both loads share one bias of their own, so its noise stays common mode.
Xdut  vdd 0 iref inp inn outp outn trim_a3 trim_a2 trim_a1 trim_a0 trim_f3 trim_f2 trim_f1 trim_f0 busq_fd
Voutp outp linp 0
Voutn outn linn 0
Xlb   vddl 0 lref lvbp 0 0 0 0 busq_bias
Xldp  vddl 0 lref linp busq_input
Xldn  vddl 0 lref linn busq_input
