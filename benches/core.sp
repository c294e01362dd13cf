* core: the drawn core alone, AC peak with bench bias
* ==============================================================================
* core.sp                   busq_core alone, peak frequency and Q
* ==============================================================================
* Bench currents reach the reference diodes of vbq and vbp through sg13_lv
* mirrors, as the fixture feeds iref, at the currents of code 1000 at typ,
* PTAT. The A code is 0011, stable at every corner before trim.

.param code_a=3

* ------------------------------------------------------------------------------
* Supply and references
* ------------------------------------------------------------------------------
Vdd    vdd  0 {vdd}
Bbq    0    nbqd I = 20u*(temper + 273.15)/300.15
Xmbqd  nbqd nbqd 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=2.55p ad=1.7p ps=16.02u pd=10.68u
Xmbqo  vbq  nbqd 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=2.55p ad=1.7p ps=16.02u pd=10.68u
Xmbq   vbq  vbq vdd vdd sg13_lv_pmos w=8.5u l=2u ng=17 as=1.69p ad=1.69p ps=15.76u pd=15.76u
Bbp    0    nbpd I = 24.6u*(temper + 273.15)/300.15
Xmbpd  nbpd nbpd 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=2.55p ad=1.7p ps=16.02u pd=10.68u
Xmbpo  vbp  nbpd 0 0 sg13_lv_nmos w=10u l=4u ng=2 as=2.55p ad=1.7p ps=16.02u pd=10.68u
Xmbp   vbp  vbp vdd vdd sg13_lv_pmos w=13.5u l=2u ng=27 as=2.64p ad=2.64p ps=24.56u pd=24.56u

* ------------------------------------------------------------------------------
* Norton source into an input stage copy, load stage copy at the output
* ------------------------------------------------------------------------------
Iin    0    in  dc 0 ac 1u
Rin    in   0   20k
Cin    in   0   0.5p
Xmpi   in   vbq vdd vdd sg13_lv_pmos w=35u l=2u ng=70 as=6.8p ad=6.65p ps=63.2u pd=61.6u
Xmni   in   in  0   0   sg13_lv_nmos w=20u l=1u ng=4  as=5.3p ad=3.8p ps=32.12u pd=21.52u
Vout   out  outl 0
Xmpl   outl vbq vdd vdd sg13_lv_pmos w=35u l=2u ng=70 as=6.8p ad=6.65p ps=63.2u pd=61.6u
Xmnl   outl outl 0  0   sg13_lv_nmos w=20u l=1u ng=4  as=5.3p ad=3.8p ps=32.12u pd=21.52u

* ------------------------------------------------------------------------------
* Core at A code 0011
* ------------------------------------------------------------------------------
Xdut   vdd 0 in out vbp vbq ta3 ta2 ta1 ta0 busq_core
Vta3   ta3  0 0
Vta2   ta2  0 0
Vta1   ta1  0 {vdd}
Vta0   ta0  0 {vdd}

.control
set wr_vecnames
set wr_singlescale
save i(vout)
ac dec 400 10meg 160meg
wrdata core_ac.txt i(vout)
.endc
.end
