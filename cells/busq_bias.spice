* ==============================================================================
* busq_bias.spice           reference mirror and f0 trim
* ==============================================================================
* Unit PMOS and NMOS are 0.5/2 um and carry 1 uA at mid-scale and 27 C. The
* trimmed current is (24 + code) units, so a step is at most 1/24 of it.

.subckt busq_bias vdd vss vbq vbp vbn trim_f3 trim_f2 trim_f1 trim_f0

* ------------------------------------------------------------------------------
* Reference diode (untrimmed line)
* ------------------------------------------------------------------------------
Xmpref vbq vbq vdd vdd sg13_lv_pmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u   $ 20 units for the 20 uA pin current

* ------------------------------------------------------------------------------
* f0 trim DAC
* ------------------------------------------------------------------------------
Xmpfix vbn vbq vdd vdd sg13_lv_pmos w=12u  l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u $ 24 units fixed, sets the smallest step
Xmpt0  st0 vbq vdd vdd sg13_lv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
Xmpt1  st1 vbq vdd vdd sg13_lv_pmos w=1u   l=2u as=0.34p ad=0.34p ps=2.68u  pd=2.68u
Xmpt2  st2 vbq vdd vdd sg13_lv_pmos w=2u   l=2u as=0.68p ad=0.68p ps=4.68u  pd=4.68u
Xmpt3  st3 vbq vdd vdd sg13_lv_pmos w=4u   l=2u as=1.36p ad=1.36p ps=8.68u  pd=8.68u

Xmps0  st0 trim_fb0 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmps1  st1 trim_fb1 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmps2  st2 trim_fb2 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmps3  st3 trim_fb3 vbn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

Xmpi0  trim_fb0 trim_f0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni0  trim_fb0 trim_f0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi1  trim_fb1 trim_f1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni1  trim_fb1 trim_f1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi2  trim_fb2 trim_f2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni2  trim_fb2 trim_f2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xmpi3  trim_fb3 trim_f3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xmni3  trim_fb3 trim_f3 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ------------------------------------------------------------------------------
* Trimmed lines
* ------------------------------------------------------------------------------
Xmnbn  vbn vbn vss vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 32 units, sink line
Xmnbp  vbp vbn vss vss sg13_lv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
Xmpbp  vbp vbp vdd vdd sg13_lv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u  $ 32 units, source line
.ends busq_bias
