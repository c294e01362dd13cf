* ==============================================================================
* busq_fd_intg_b.spice      integrator B pair, lossless by a crossed copy
* ==============================================================================
* MnBx copies MnB from the other side, so node B's differential conductance
* cancels to the drains' gds while its common-mode conductance is 2 gmB.
* Node B devices use the qset finger (0.15/1 um), so MnB2 copies Mnq1's unit.

.subckt busq_fd_intg_b vdd vss nap nan nbp nbn vbp

* ------------------------------------------------------------------------------
* Node B diodes and crossed copies
* ------------------------------------------------------------------------------
Xmnbp  nbp  nbp vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u               $ gmB = gmA keeps the CM loop gain near 0.37
Xmnbn  nbn  nbn vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
Xmnbxp nbp  nbn vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u               $ equal to MnB, drain at the same voltage
Xmnbxn nbn  nbp vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u

* ------------------------------------------------------------------------------
* Node B sources
* ------------------------------------------------------------------------------
Xmpbp  nbp  vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=180 as=17.25p ad=17.1p ps=160u pd=158.4u             $ MnB, MnBx and MnA2, one vbp finger a unit
Xmpbn  nbn  vbp vdd vdd sg13_lv_pmos w=90u l=2u ng=180 as=17.25p ad=17.1p ps=160u pd=158.4u

* ------------------------------------------------------------------------------
* Integrating capacitors
* ------------------------------------------------------------------------------
XCBp   nbp  vss cap_cmim w=33.7u l=33.7u                                                                   $ equal to CA
XCBn   nbn  vss cap_cmim w=33.7u l=33.7u

* ------------------------------------------------------------------------------
* Feedback into node A, crossed
* ------------------------------------------------------------------------------
Xmnb2p nap  nbn vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u               $ gmB2 = gmA
Xmnb2n nan  nbp vss vss sg13_lv_nmos w=9u l=1u ng=60 as=1.755p ad=1.71p ps=32.7u pd=31.8u
.ends busq_fd_intg_b
