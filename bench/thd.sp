gs_stage distortion: 1.2 vpp differential output, 3 cycles in 64 conversions
.include ../circuit/gs_stage.sp

vdd vdd 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 1u

vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u)
vphi2 phi2s 0 pulse(0 {vdd} 5.025u 2n 2n 4.948u 10u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

vpd pds 0 0
vcfrst cfrsts 0 pwl(0 {vdd} 20.025u {vdd} 20.027u 0)
rpd pds pd 1k
rcfrst cfrsts cfrst 1k

* 0.15 v peak differential at 3/64 of the 100 khz rate
vinp inps 0 sin({vdd/2} 0.075 4687.5 0 0 0)
vinn inns 0 sin({vdd/2} -0.075 4687.5 0 0 0)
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
save v(outp) v(outn) v(phi1) v(phi2)
tran 10n 680u
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata thd.dat v(outp) v(outn) v(phi1) v(phi2)
.endc
.end
