* gs_caps: sampling and feedback capacitor arrays
.subckt gs_caps botp botn topp topn outp outn

* pin c1 of sky130_fd_pr__cap_mim_m3_1 is the metal3 bottom plate and c0 the capm top plate,
* so c1 goes to the driven node and c0 to the summing node. the model has no plate parasitic.
* 11.03 um sides give 0.25 pF at tt once the 0.15 um edge growth of the model is added.

* cs p side
xcsp1 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp2 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp3 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp4 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp5 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp6 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp7 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsp8 topp botp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* cs n side
xcsn1 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn2 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn3 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn4 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn5 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn6 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn7 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcsn8 topn botn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* cf p side
xcfp1 topp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfp2 topp outp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* cf n side
xcfn1 topn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcfn2 topn outn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

.ends gs_caps
