* gs_stage blocks held in the phase 2 state, with a probe at each ota output

vdd vdd 0 {vdd}
vref vref 0 {vdd}
.param iref=1u
iref vref iref dc {iref}
vpd pd 0 0

* static phase 2
vps ps 0 0
vpsb psb 0 {vdd}
vpa pa 0 {vdd}
vpab pab 0 0
vpr pr 0 0
vprb prb 0 {vdd}
vc1 c1 0 0
vc1b c1b 0 {vdd}
vc2 c2 0 {vdd}
vc2b c2b 0 0

* mode switches of the gain setting, as gs_phase decodes them: cs group b at gain 2 and up,
* group c at gain 4 and up, the second cf unit at every gain but 8
.param gain=4
venb enb 0 {gain>1 ? vdd : 0}
venbb enbb 0 {gain>1 ? 0 : vdd}
venc enc 0 {gain>3 ? vdd : 0}
vencb encb 0 {gain>3 ? 0 : vdd}
venf enf 0 {gain<8 ? vdd : 0}
venfb enfb 0 {gain<8 ? 0 : vdd}

vinp inps 0 dc {vdd/2} ac 0
vinn inns 0 {vdd/2}
rinp inps inp 1k
rinn inns inn 1k

xbias vdd 0 iref pd vbp vbpc vbn vbnc vctl0 vcmi vcmo gs_bias
xsw vdd 0 inp inn botp botn topp topn outp outn vcmi ps psb pa pab pr prb
+ botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn enb enbb enc encb enf enfb gs_switch
xcaps botp botn topp topn outp outn botbp botbn botcp botcn topbp topbn topcp topcn topfp topfn 0 gs_caps
xota vdd 0 topn topp otap otan vctl vctl0 vbp vbpc vbn vbnc gs_ota
xcmfb vdd 0 outp outn vctl vcmo vctl0 c2 c2b c1 c1b pd gs_cmfb
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* tian probes: series source from the ota side, shunt current into the load side
vxp outp otap dc 0 ac 0
vxn outn otan dc 0 ac 0
ixp 0 outp dc 0 ac 0
ixn 0 outn dc 0 ac 0

* the floating nodes of phase 2 are held at their phase 1 voltages by inductors,
* whose impedance from 10 hz up is far above that of the capacitors across them
vhold_out hold_out 0 {vdd/2}
vhold_in hold_in 0 {vdd/2}
lhold_outp outp hold_out 1t
lhold_outn outn hold_out 1t
lhold_topp topp vcmi 1t
lhold_topn topn vcmi 1t
lhold_botp botp hold_in 1t
lhold_botn botn hold_in 1t
lhold_vctl vctl vctl0 1t
