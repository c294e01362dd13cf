* ==============================================================================
* busq_fd_intg_b.spice      integrator B pair, lossless by a crossed copy
* ==============================================================================
* MnBx copies MnB from the other side, so node B's differential conductance
* cancels to the drains' gds while its common-mode conductance is 2 gmB.
* MnB and MnBx are off the loop and use the qset finger (0.15/2 um) for their
* lower drain conductance. MnB2 is in the loop and stays at L = 1 um.

.subckt busq_fd_intg_b vdd vss nap nan nbp nbn vbp

* ------------------------------------------------------------------------------
* Node B diodes and crossed copies
* ------------------------------------------------------------------------------
Xmnbp  nbp  nbp vss vss sg13_lv_nmos w=14.4u l=2u ng=96 as=2.781p ad=2.736p ps=51.78u pd=50.88u               $ 96 x 0.6 uA, CM loop gain near 0.4
Xmnbn  nbn  nbn vss vss sg13_lv_nmos w=14.4u l=2u ng=96 as=2.781p ad=2.736p ps=51.78u pd=50.88u
Xmnbxp nbp  nbn vss vss sg13_lv_nmos w=14.4u l=2u ng=96 as=2.781p ad=2.736p ps=51.78u pd=50.88u               $ equal to MnB, drain at the same voltage
Xmnbxn nbn  nbp vss vss sg13_lv_nmos w=14.4u l=2u ng=96 as=2.781p ad=2.736p ps=51.78u pd=50.88u

* ------------------------------------------------------------------------------
* Node B sources
* ------------------------------------------------------------------------------
Xmpbp  nbp  vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=180 as=17.25p ad=17.1p ps=160u pd=158.4u             $ MnA2 (60 x 0.95 uA), MnB and MnBx (96 x 0.6 uA each)
Xmpbn  nbn  vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=180 as=17.25p ad=17.1p ps=160u pd=158.4u

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
XCBp   nbp  vss cap_cmim w=30u l=30u                                                                   $ equal to CA
XCBn   nbn  vss cap_cmim w=30u l=30u

* ------------------------------------------------------------------------------
* Feedback into node A, crossed
* ------------------------------------------------------------------------------
Xmnb2p nap  nbn vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u               $ gmB2 = gmA, 0.95 uA a finger at node B's voltage
Xmnb2n nan  nbp vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
.ends busq_fd_intg_b
