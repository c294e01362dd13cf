* ==============================================================================
* fixture.inc               testbench around busq: sources, trims, load
* ==============================================================================

.include cells/busq.spice
.include benches/fixture_common.inc

* ------------------------------------------------------------------------------
* Norton source, IP and load
* ------------------------------------------------------------------------------
Rs   in 0 20k
Cs   in 0 0.5p
Isig 0  in dc 0 ac 1 pwl(0 0 1n 0)
Xdut vdd 0 iref in out trim_a3 trim_a2 trim_a1 trim_a0 trim_f3 trim_f2 trim_f1 trim_f0 busq
Vout out lin 0
Xlb  vddl 0 lref lvbp 0 0 0 0 busq_bias
Xld  vddl 0 lref lin busq_input
