* ==============================================================================
* busq_input.spice          input stage, also the testbench load
* ==============================================================================

.subckt busq_input vdd vss vbq in
Xmpi  in  vbq vdd vdd sg13_lv_pmos w=35u l=2u ng=70 as=6.8p ad=6.65p ps=63.2u pd=61.6u  $ 85 uA at typ (69 to 104 uA), above the worst 20 kOhm draw
Xmni  in  in  vss vss sg13_lv_nmos w=20u l=1u ng=4  as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 1/gm near 2 kOhm, far below the source
.ends busq_input
