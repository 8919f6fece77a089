* gs_stage: the analog macro
.subckt gs_stage vdd vss inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0

xbias vdd vss iref pd vbp vbpc vbn vbnc vctl0 vcmi vcmo gs_bias
xphase vdd vss phi1 phi2 pd cfrst ps psb pa pab pr prb c1 c1b c2 c2b
+ gain1 gain0 enb enbb enc encb enf enfb vbp vbn gs_phase
xsw vdd vss inp inn botp botn topp topn outp outn vcmi ps psb pa pab pr prb
+ botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn enb enbb enc encb enf enfb gs_switch
xcaps botp botn topp topn outp outn botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn vss gs_caps
* the ota inverts to its own side, so topp drives inn and topn drives inp
xota vdd vss topn topp outp outn vctl vctl0 vbp vbpc vbn vbnc gs_ota
* cr is refreshed in phase 2 and sits across cc in phase 1, so the outputs drive only cc while they settle
xcmfb vdd vss outp outn vctl vcmo vctl0 c2 c2b c1 c1b pd gs_cmfb

* wire-load estimates between blocks
cw_vbp vbp vss 10f
cw_vbpc vbpc vss 10f
cw_vbn vbn vss 10f
cw_vbnc vbnc vss 10f
cw_vctl0 vctl0 vss 10f
cw_vcmi vcmi vss 10f
cw_vcmo vcmo vss 10f
cw_botp botp vss 5f
cw_botn botn vss 5f
cw_topp topp vss 5f
cw_topn topn vss 5f
cw_botbp botbp vss 3f
cw_botbn botbn vss 3f
cw_botcp botcp vss 3f
cw_botcn botcn vss 3f
cw_topbp topbp vss 2f
cw_topbn topbn vss 2f
cw_topcp topcp vss 2f
cw_topcn topcn vss 2f
cw_topfp topfp vss 2f
cw_topfn topfn vss 2f
cw_outp outp vss 10f
cw_outn outn vss 10f
cw_vctl vctl vss 5f
cw_ps ps vss 5f
cw_psb psb vss 5f
cw_pa pa vss 5f
cw_pab pab vss 5f
cw_pr pr vss 5f
cw_prb prb vss 5f
cw_c1 c1 vss 5f
cw_c1b c1b vss 5f
cw_c2 c2 vss 5f
cw_c2b c2b vss 5f
cw_enb enb vss 2f
cw_enbb enbb vss 2f
cw_enc enc vss 2f
cw_encb encb vss 2f
cw_enf enf vss 2f
cw_enfb enfb vss 2f

.ends gs_stage
