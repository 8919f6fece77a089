* gs_caps: sampling and feedback capacitor arrays
.subckt gs_caps botp botn topp topn outp outn botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn vss

* pin c1 of sky130_fd_pr__cap_mim_m3_1 is the metal3 bottom plate and c0 the capm top plate,
* so c1 goes to the driven node and c0 to the summing node.
* 10.78 um sides give 0.239 pF in the model at tt, and the extraction adds about 11.3 fF from the
* capm edge to the bottom plate, so each drawn unit simulates as 0.25 pF.

* cs is split 2 + 2 + 4 units a side. group a is always on the summing node, group b joins it
* at gain 2 and up, group c at gain 4 and up, through the static switches of gs_switch.

* cs group a, p side
xcsap1 topp botp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcsap2 topp botp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cs group b, p side
xcsbp1 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcsbp2 topbp botbp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cs group c, p side
xcscp1 topcp botcp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcscp2 topcp botcp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcscp3 topcp botcp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcscp4 topcp botcp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cs group a, n side
xcsan1 topn botn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcsan2 topn botn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cs group b, n side
xcsbn1 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcsbn2 topbn botbn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cs group c, n side
xcscn1 topcn botcn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcscn2 topcn botcn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcscn3 topcn botcn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcscn4 topcn botcn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cf is one fixed unit and one unit whose top plate leaves the summing node at gain 8

* cf p side
xcfp1 topp outp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcfp2 topfp outp sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

* cf n side
xcfn1 topn outn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78
xcfn2 topfn outn sky130_fd_pr__cap_mim_m3_1 w=10.78 l=10.78

.ends gs_caps
