gs_stage distortion: 1.2 vpp differential output, 3 cycles in 64 conversions
.include ../circuit/gs_stage.sp

* klu, about a fifth faster here than the default sparse solver with the same figures;
* the noise deck keeps sparse, since klu breaks .noise
.option klu

vdd vdd 0 {vdd}
vref vref 0 {vdd}
.param iref=1u
iref vref iref dc {iref}

* clock period, a parameter for the slower and faster settings
.param period=10u
.csparam tstop={68*period}
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n {period/2-52n} {period})
vphi2 phi2s 0 pulse(0 {vdd} {period/2+25n} 2n 2n {period/2-52n} {period})
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

vpd pds 0 0
vcfrst cfrsts 0 pwl(0 {vdd} {2*period+25n} {vdd} {2*period+27n} 0)
rpd pds pd 1k
rcfrst cfrsts cfrst 1k

* 0.6 v peak differential output at 3/64 of the clock rate
vinp inps 0 sin({vdd/2} {0.075*4/gain} {3/(64*period)} 0 0 0)
vinn inns 0 sin({vdd/2} {-0.075*4/gain} {3/(64*period)} 0 0 0)
rinp inps inp 1k
rinn inns inn 1k

* gain setting, static while awake: gain1 gain0 of 00, 01, 10, 11 give 1, 2, 4, 8
.param gain=4
vgain1 gain1s 0 {gain>3 ? vdd : 0}
vgain0 gain0s 0 {(gain==2 || gain==8) ? vdd : 0}
rgain1 gain1s gain1 1k
rgain0 gain0s gain0 1k

* the post reads the setting of the run
.csparam setting_gain={gain}
.csparam setting_period={period}
.csparam setting_iref={iref}

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0 gs_stage
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
save v(outp) v(outn) v(phi1) v(phi2)
tran 10n $&tstop
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata thd.dat v(outp) v(outn) v(phi1) v(phi2)
echo gain $&setting_gain period $&setting_period iref $&setting_iref > setting.txt
.endc
.end
