gs_stage conversions for the model: the 1 v step, a quarter, zero, minus and 0.6 of it, then phase 2 held
.include ../circuit/gs_stage.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 1u

* fourteen periods, then phase 2 held from 135 us to the end
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u 14)
vphi2a phi2x 0 pulse(0 {vdd} 5.025u 2n 2n 4.948u 10u 13)
vphi2b phi2s phi2x pwl(0 0 135.025u 0 135.027u {vdd})
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* awake from the start, feedback capacitors held in reset for three periods
vpd pds 0 0
vcfrst cfrsts 0 pwl(0 {vdd} 30.025u {vdd} 30.027u 0)
rpd pds pd 1k
rcfrst cfrsts cfrst 1k

* two conversions at each level, every change in phase 1
.param vcm={vdd/2}
vinp inps 0 pwl(0 {vcm+0.125} 50.1u {vcm+0.125} 50.11u {vcm+0.03125} 70.1u {vcm+0.03125} 70.11u {vcm}
+ 90.1u {vcm} 90.11u {vcm-0.125} 110.1u {vcm-0.125} 110.11u {vcm+0.075} 130.1u {vcm+0.075} 130.11u {vcm+0.125})
vinn inns 0 pwl(0 {vcm-0.125} 50.1u {vcm-0.125} 50.11u {vcm-0.03125} 70.1u {vcm-0.03125} 70.11u {vcm}
+ 90.1u {vcm} 90.11u {vcm+0.125} 110.1u {vcm+0.125} 110.11u {vcm-0.075} 130.1u {vcm-0.075} 130.11u {vcm-0.125})
rinp inps inp 1k
rinn inns inn 1k

* gain setting, static while awake: gain1 gain0 of 00, 01, 10, 11 give 1, 2, 4, 8
.param gain=4
vgain1 gain1s 0 {gain>3 ? vdd : 0}
vgain0 gain0s 0 {(gain==2 || gain==8) ? vdd : 0}
rgain1 gain1s gain1 1k
rgain0 gain0s gain0 1k

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0 gs_stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
save v(outp) v(outn) v(phi1) v(phi2) v(inps) v(inns)
tran 5n 155u
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata model_step.dat v(outp) v(outn) v(phi1) v(phi2) v(inps) v(inns)
.endc
.end
