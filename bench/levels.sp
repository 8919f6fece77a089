gs_stage gain at each setting: six dc levels spanning +-0.6 v of differential output
.include ../circuit/gs_stage.sp

* klu, about a fifth faster here than the default sparse solver with the same figures;
* the noise deck keeps sparse, since klu breaks .noise
.option klu

vdd vdd 0 {vdd}
vref vref 0 {vdd}
* reference current, a parameter for the faster settings
.param iref=1u
iref vref iref dc {iref}

* clock period, 20u for gain 8 at its rate
.param period=10u
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n {period/2-52n} {period})
vphi2 phi2s 0 pulse(0 {vdd} {period/2+25n} 2n 2n {period/2-52n} {period})
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* awake from the start, feedback capacitors held in reset for three periods
vpd pds 0 0
vcfrst cfrsts 0 pwl(0 {vdd} {3*period+25n} {vdd} {3*period+27n} 0)
rpd pds pd 1k
rcfrst cfrsts cfrst 1k

* gain setting, static while awake: gain1 gain0 of 00, 01, 10, 11 give 1, 2, 4, 8
.param gain=4
vgain1 gain1s 0 {gain>3 ? vdd : 0}
vgain0 gain0s 0 {(gain==2 || gain==8) ? vdd : 0}
rgain1 gain1s gain1 1k
rgain0 gain0s gain0 1k

* one conversion at each level, from the fourth period on
* the levels alternate in sign, so an incomplete reset of the last output shows in the fit.
* each step falls in mid phase 2, while s1 is open.
.param vcm={vdd/2} full={0.3/gain}
.param t3={3.75*period} t4={4.75*period} t5={5.75*period} t6={6.75*period} t7={7.75*period}
vinp inps 0 pwl(0 {vcm+full}
+ {t3} {vcm+full} {t3+2n} {vcm-0.6*full} {t4} {vcm-0.6*full} {t4+2n} {vcm+0.2*full}
+ {t5} {vcm+0.2*full} {t5+2n} {vcm-0.2*full} {t6} {vcm-0.2*full} {t6+2n} {vcm+0.6*full}
+ {t7} {vcm+0.6*full} {t7+2n} {vcm-full})
vinn inns 0 pwl(0 {vcm-full}
+ {t3} {vcm-full} {t3+2n} {vcm+0.6*full} {t4} {vcm+0.6*full} {t4+2n} {vcm-0.2*full}
+ {t5} {vcm-0.2*full} {t5+2n} {vcm+0.2*full} {t6} {vcm+0.2*full} {t6+2n} {vcm-0.6*full}
+ {t7} {vcm-0.6*full} {t7+2n} {vcm+full})
rinp inps inp 1k
rinn inns inn 1k

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0 gs_stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.tran 10n {9*period}

.control
set num_threads=1
save v(outp) v(outn) v(phi1) v(phi2) v(inps) v(inns) v(cfrst) v(gain1) v(gain0)
run
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata levels.dat v(outp) v(outn) v(phi1) v(phi2) v(inps) v(inns) v(cfrst) v(gain1) v(gain0)
.endc
.end
