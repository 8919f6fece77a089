gs_stage settling: 1 v differential step, the sixth phase 2 held for two periods or 20 us
.include ../circuit/gs_stage.sp

* klu, about a fifth faster here than the default sparse solver with the same figures;
* the noise deck keeps sparse, since klu breaks .noise
.option klu

vdd vdd 0 {vdd}
vref vref 0 {vdd}
* reference current, a parameter for runs across its tolerance
.param iref=1u
iref vref iref dc {iref}

* clock period, a parameter for the slower and faster settings
.param period=10u
* the held phase 2 lasts at least two clock periods
.param hold={max(20u, 2*period)}
.csparam tstop={5.5*period+25n+hold}

* five normal periods, then phase 2 held from the sixth on
vphi1 phi1s 0 pwl(0 0 {25n} 0 {25n+2n} {vdd} {period/2-25n} {vdd} {period/2-25n+2n} 0
+ {1*period+25n} 0 {1*period+25n+2n} {vdd} {1*period+period/2-25n} {vdd} {1*period+period/2-25n+2n} 0
+ {2*period+25n} 0 {2*period+25n+2n} {vdd} {2*period+period/2-25n} {vdd} {2*period+period/2-25n+2n} 0
+ {3*period+25n} 0 {3*period+25n+2n} {vdd} {3*period+period/2-25n} {vdd} {3*period+period/2-25n+2n} 0
+ {4*period+25n} 0 {4*period+25n+2n} {vdd} {4*period+period/2-25n} {vdd} {4*period+period/2-25n+2n} 0
+ {5*period+25n} 0 {5*period+25n+2n} {vdd} {5*period+period/2-25n} {vdd} {5*period+period/2-25n+2n} 0)
vphi2 phi2s 0 pwl(0 0 {period/2+25n} 0 {period/2+25n+2n} {vdd} {1*period-25n} {vdd} {1*period-25n+2n} 0
+ {1*period+period/2+25n} 0 {1*period+period/2+25n+2n} {vdd} {2*period-25n} {vdd} {2*period-25n+2n} 0
+ {2*period+period/2+25n} 0 {2*period+period/2+25n+2n} {vdd} {3*period-25n} {vdd} {3*period-25n+2n} 0
+ {3*period+period/2+25n} 0 {3*period+period/2+25n+2n} {vdd} {4*period-25n} {vdd} {4*period-25n+2n} 0
+ {4*period+period/2+25n} 0 {4*period+period/2+25n+2n} {vdd} {5*period-25n} {vdd} {5*period-25n+2n} 0
+ {5*period+period/2+25n} 0 {5*period+period/2+27n} {vdd})
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* awake from the start, feedback capacitors held in reset for three periods
vpd pds 0 0
vcfrst cfrsts 0 pwl(0 {vdd} {3*period+25n} {vdd} {3*period+27n} 0)
rpd pds pd 1k
rcfrst cfrsts cfrst 1k

* gain setting, static while awake: gain1 gain0 of 00, 01, 10, 11 give 1, 2, 4, 8
.param gain=4

* input for a 1 v differential output at every gain
.param vcm={vdd/2}
vinp inps 0 {vcm+0.5/gain}
vinn inns 0 {vcm-0.5/gain}
rinp inps inp 1k
rinn inns inn 1k

vgain1 gain1s 0 {gain>3 ? vdd : 0}
vgain0 gain0s 0 {(gain==2 || gain==8) ? vdd : 0}
rgain1 gain1s gain1 1k
rgain0 gain0s gain0 1k

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0 gs_stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

* branch current: a copy of each nmos cascode of gs_ota whose terminals follow the probed
* nodes, because device currents do not survive extraction
.param wcas=45 lcas=1 nfcas=5
efoldp_d foldp_d 0 outp 0 1
efoldp_g foldp_g 0 xdut.vbnc 0 1
efoldp_s foldp_s 0 xdut.xota.foldp 0 1
vfoldp foldp_d foldp_m 0
xfoldp foldp_m foldp_g foldp_s 0 sky130_fd_pr__nfet_01v8 w={wcas} l={lcas} nf={nfcas}
+ ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)}
efoldn_d foldn_d 0 outn 0 1
efoldn_g foldn_g 0 xdut.vbnc 0 1
efoldn_s foldn_s 0 xdut.xota.foldn 0 1
vfoldn foldn_d foldn_m 0
xfoldn foldn_m foldn_g foldn_s 0 sky130_fd_pr__nfet_01v8 w={wcas} l={lcas} nf={nfcas}
+ ad={wcas*0.29} as={wcas*0.29} pd={2*(wcas+0.29)} ps={2*(wcas+0.29)}

.control
set num_threads=1
save v(outp) v(outn) v(phi2) i(vfoldp) i(vfoldn) v(xdut.xota.tail) v(xdut.xota.tailc)
tran 5n $&tstop 0 10n
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata settle.dat v(outp) v(outn) v(phi2) i(vfoldp) i(vfoldn) v(xdut.xota.tail) v(xdut.xota.tailc)
.endc
.end
