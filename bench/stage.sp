gs_stage with its sequencer: sleep, wake, burst, short sleep, wake, dc levels
.include ../circuit/gs_stage.sp
.include ../build/rtl/gs_sequencer.sp

* separate supplies for the macro, the sequencer and the reference
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 1u

* two-phase 100 kHz clock, 50 ns gaps, through the driver impedance
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u)
vphi2 phi2s 0 pulse(0 {vdd} 5.025u 2n 2n 4.948u 10u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* input at vdd/2: 0.25 V for both bursts, then dc levels for the gain
.param vcm={vdd/2}
vinp inps 0 pwl(0 {vcm+0.125} 350.5u {vcm+0.125} 350.51u {vcm-0.075} 370.5u {vcm-0.075}
+ 370.51u {vcm-0.0375} 390.5u {vcm-0.0375} 390.51u {vcm} 410.5u {vcm}
+ 410.51u {vcm+0.0375} 430.5u {vcm+0.0375} 430.51u {vcm+0.075})
vinn inns 0 pwl(0 {vcm-0.125} 350.5u {vcm-0.125} 350.51u {vcm+0.075} 370.5u {vcm+0.075}
+ 370.51u {vcm+0.0375} 390.5u {vcm+0.0375} 390.51u {vcm} 410.5u {vcm}
+ 410.51u {vcm-0.0375} 430.5u {vcm-0.0375} 430.51u {vcm-0.075})
rinp inps inp 1k
rinn inns inn 1k

* sequencer: reset pulse, hold of 3 (cycles = 2), sleep windows
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
vsleep sleeps 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 162u 0 162.002u {vdd} 215u {vdd} 215.002u 0)
rrst rsts rst_n 1k
rsleep sleeps sleep 1k
rcyc1 cyc1 vdds 1k
rcyc0 cyc0 0 1k
xseq vdds 0 phi1 rst_n sleep cyc1 cyc0 pd cfrst ready gs_sequencer
cready ready 0 5f

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gs_stage

* next-stage load of 2 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
save v(outp) v(outn) v(phi1) v(phi2) v(pd) v(ready) v(inps) v(inns) i(vdd) i(vdds)
tran 10n 450u
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata stage.dat v(outp) v(outn) v(phi1) v(phi2) v(pd) v(ready) v(inps) v(inns) i(vdd) i(vdds)
.endc
.end
