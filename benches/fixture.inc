* ==============================================================================
* fixture.inc               testbench around busq: sources, trims, load
* ==============================================================================

.include cells/busq.spice
.include benches/fixture_common.inc

* ------------------------------------------------------------------------------
* Norton source, IP and load
* ------------------------------------------------------------------------------
* source_ac = 1 returns the 20 kOhm through a large capacitor, so the source
* draws no DC from in. A deck sets it after this file, because the last .param
* of a name wins.
.param source_ac = 0
.if (source_ac == 1)
Rs   in ncs 20k
Ccs  ncs 0 1u
.else
Rs   in 0 20k
.endif
Cs   in 0 0.5p
Isig 0  in dc 0 ac 1 pwl(0 0 1n 0)
Xdut vdd 0 iref in out trim_a3 trim_a2 trim_a1 trim_a0 trim_f3 trim_f2 trim_f1 trim_f0 busq
Vout out lin 0
Xlb  vddl 0 lref lvbp 0 0 0 0 busq_bias
Xld  vddl 0 lref lin busq_input
