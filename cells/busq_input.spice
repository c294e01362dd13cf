* ==============================================================================
* busq_input.spice          input stage, also the testbench load
* ==============================================================================

.subckt busq_input vdd vss vbq in
Xmpi  in  vbq vdd vdd sg13_lv_pmos w=35u l=2u as=11.9p ad=11.9p ps=70.68u pd=70.68u  $ 70 uA on the untrimmed line, above the worst 20 kOhm draw
Xmni  in  in  vss vss sg13_lv_nmos w=20u l=1u as=6.8p  ad=6.8p  ps=40.68u pd=40.68u  $ 1/gm near 2 kOhm, far below the source resistance
.ends busq_input
