* gs_bias: reference mirrors, cascode gates, replica for vctl0 and the cm ladder
.subckt gs_bias vdd vss iref pd vbp vbpc vbn vbnc vctl0 vcmi vcmo

* power-down complement
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* master diode, 4 fingers of 2.5/10 at 0.25 uA; it stays on in power-down so the reference current always has a path
xmref1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmref2 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmref3 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmref4 iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* gate line switch and clamps
xmswn iref pdb nmir vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmswp iref pd nmir vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclnm nmir pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclbnc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclbn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclbp vbp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclbpc vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmclctl vctl0 pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* vbp reference, one tail finger with a half cascode finger, fed by one master finger
xmpref pa vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmprefc vbp vbpc pa vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmnpref vbp nmir vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vbpc diode, long and narrow so its vsg exceeds the cascode vsg by about 0.22 v
xmpb vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmnpb vbpc nmir vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=10 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* vbnc diode, strong inversion so its vgs is the cascode vgs plus the folding-source vds;
* 0.7/20 leaves the folding source about 0.1 V above its vdsat and the rest to the cascode
xmnb vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
xmpnb pe vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmpnbc vbnc vbpc pe vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* vbn reference, one folding finger at 0.75 uA from three tail fingers
xmnref nb vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnrefc vbn vbnc nb vss sky130_fd_pr__nfet_01v8 w=6.75 l=1 nf=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
xmpnref1 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmpnref2 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmpnref3 pc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmpnrefc1 vbn vbpc pc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmpnrefc2 vbn vbpc pc vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* half-circuit replica at 1/10 of the ota
xmrtail rtc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmrtailc rtail vbpc rtc vdd sky130_fd_pr__pfet_01v8 w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmrin rfold vcmi rtail rtail sky130_fd_pr__pfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmrfold rfold vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmrcasn vctl0 vbnc rfold vss sky130_fd_pr__nfet_01v8 w=4.5 l=1 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmrcasp vctl0 vbpc rload vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmrload1 rload vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmrload2 rload vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* cm ladder, 20 equal segments; vcmi two up from vss, vcmo at the middle
xmlsw ltop pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* trim above the top segment: vcmo sits about 2.9 mV below vdd/2, which offsets the common-mode
* charge injected by the drawn phase drivers
xr21 ltop ltrim vss sky130_fd_pr__res_high_po w=0.35 l=5.3
xr20 ltrim l19 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr19 l19 l18 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr18 l18 l17 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr17 l17 l16 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr16 l16 l15 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr15 l15 l14 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr14 l14 l13 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr13 l13 l12 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr12 l12 l11 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr11 l11 vcmo vss sky130_fd_pr__res_high_po w=0.35 l=96
xr10 vcmo l9 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr9 l9 l8 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr8 l8 l7 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr7 l7 l6 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr6 l6 l5 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr5 l5 l4 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr4 l4 l3 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr3 l3 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=96
xr2 vcmi l1 vss sky130_fd_pr__res_high_po w=0.35 l=96
xr1 l1 vss vss sky130_fd_pr__res_high_po w=0.35 l=96

.ends gs_bias
