* ==============================================================================
* fixture_common.inc        supplies, references and trim pins of the testbenches
* ==============================================================================
* Decks set code_a, code_f and iref_scale. The startup decks ramp rampn.

* ------------------------------------------------------------------------------
* Supplies and PTAT references
* ------------------------------------------------------------------------------
* The load runs on its own supply and reference, so its current never shows
* in the IP's supply.
Vramp  rampn 0 dc 1 pwl(0 1 1 1)
Bsup   sup   0 V = {vdd}*v(rampn)
Vdd    sup   vdd 0
Vddl   vddl  0 {vdd}

* The PTAT currents reach iref and lref through sg13_lv mirrors, so the pins'
* compliance is simulated. Each side of a mirror has a cascode whose gate an
* amplifier of gain 100 drives, held between ground and its supply, so both
* bottom drains sit at 0.15 V and the copy holds while iref sits only about
* 0.34 V above ground at ss, 85 C and 1.08 V. The reference bench prints the
* iref mirror's output resistance.
Vreft  nreft  0 0.15
Biref  0 nrefd I = {20u*iref_scale}*(temper + 273.15)/300.15*v(rampn)
Xmrefd nrefx  nrefd  0     0 sg13_lv_nmos w=10u l=4u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Xmrefc nrefd  nrefcg nrefx 0 sg13_lv_nmos w=10u l=1u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Brefc  nrefcg 0 V = min(max(100*(v(nreft) - v(nrefx)), 0), v(vdd))
Xmrefo nrefy  nrefd  0     0 sg13_lv_nmos w=10u l=4u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Xmrefk iref   nrefkg nrefy 0 sg13_lv_nmos w=10u l=1u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Brefk  nrefkg 0 V = min(max(100*(v(nreft) - v(nrefy)), 0), v(vdd))
Bilref 0 nlrefd I = 20u*(temper + 273.15)/300.15
Xmlrfd nlrefx nlrefd  0      0 sg13_lv_nmos w=10u l=4u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Xmlrfc nlrefd nlrefcg nlrefx 0 sg13_lv_nmos w=10u l=1u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Blrfc  nlrefcg 0 V = min(max(100*(v(nreft) - v(nlrefx)), 0), v(vddl))
Xmlrfo nlrefy nlrefd  0      0 sg13_lv_nmos w=10u l=4u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Xmlrfk lref   nlrefkg nlrefy 0 sg13_lv_nmos w=10u l=1u ng=20 as=2.05p ad=1.9p ps=19.2u pd=17.6u
Blrfk  nlrefkg 0 V = min(max(100*(v(nreft) - v(nlrefy)), 0), v(vddl))

* ------------------------------------------------------------------------------
* Trim pins through 1 kOhm
* ------------------------------------------------------------------------------
.param bit_a3 = {floor(code_a/8) - 2*floor(code_a/16)}
.param bit_a2 = {floor(code_a/4) - 2*floor(code_a/8)}
.param bit_a1 = {floor(code_a/2) - 2*floor(code_a/4)}
.param bit_a0 = {code_a - 2*floor(code_a/2)}
.param bit_f3 = {floor(code_f/8) - 2*floor(code_f/16)}
.param bit_f2 = {floor(code_f/4) - 2*floor(code_f/8)}
.param bit_f1 = {floor(code_f/2) - 2*floor(code_f/4)}
.param bit_f0 = {code_f - 2*floor(code_f/2)}
Bta3 pa3 0 V = {bit_a3}*v(vdd)
Bta2 pa2 0 V = {bit_a2}*v(vdd)
Bta1 pa1 0 V = {bit_a1}*v(vdd)
Bta0 pa0 0 V = {bit_a0}*v(vdd)
Btf3 pf3 0 V = {bit_f3}*v(vdd)
Btf2 pf2 0 V = {bit_f2}*v(vdd)
Btf1 pf1 0 V = {bit_f1}*v(vdd)
Btf0 pf0 0 V = {bit_f0}*v(vdd)
Rta3 pa3 trim_a3 1k
Rta2 pa2 trim_a2 1k
Rta1 pa1 trim_a1 1k
Rta0 pa0 trim_a0 1k
Rtf3 pf3 trim_f3 1k
Rtf2 pf2 trim_f2 1k
Rtf1 pf1 trim_f1 1k
Rtf0 pf0 trim_f0 1k
