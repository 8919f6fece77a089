gs_stage with its sequencer: sleep, wake, burst, short sleep, wake, dc levels
.include ../circuit/gs_stage.sp
.include ../build/rtl/gs_sequencer.sp

* separate supplies for the macro, the sequencer and the reference
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vref vref 0 {vdd}
* reference current, a parameter for runs across its tolerance
.param iref=1u
iref vref iref dc {iref}

* two-phase 100 kHz clock, 50 ns gaps, through the driver impedance
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u)
vphi2 phi2s 0 pulse(0 {vdd} 5.025u 2n 2n 4.948u 10u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* schedule after the first release, timed from each ready, which comes hold periods after pd falls
.param hold=4
.param ready1={30.025u + 10u*hold}
.param sleep2={ready1 + 101.975u}
.param wake2={sleep2 + 53u}
.param ready2={wake2 + 5.025u + 10u*hold}
.param levels={ready2 + 100.475u}
.param tstop={levels + 99.5u}
.csparam tstop={tstop}

* input at vdd/2: 0.25 V for both bursts, then dc levels for the gain
.param vcm={vdd/2}
vinp inps 0 pwl(0 {vcm+0.125} 10n {vcm-0.075} 20u {vcm-0.075} 20.01u {vcm-0.0375} 40u {vcm-0.0375}
+ 40.01u {vcm} 60u {vcm} 60.01u {vcm+0.0375} 80u {vcm+0.0375} 80.01u {vcm+0.075}) td={levels}
vinn inns 0 pwl(0 {vcm-0.125} 10n {vcm+0.075} 20u {vcm+0.075} 20.01u {vcm+0.0375} 40u {vcm+0.0375}
+ 40.01u {vcm} 60u {vcm} 60.01u {vcm-0.0375} 80u {vcm-0.0375} 80.01u {vcm-0.075}) td={levels}
rinp inps inp 1k
rinn inns inn 1k

* sequencer: reset pulse, sleep windows, cycles = hold - 1
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
vsleep sleeps 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 {sleep2} 0 {sleep2+2n} {vdd} {wake2} {vdd} {wake2+2n} 0)
rrst rsts rst_n 1k
rsleep sleeps sleep 1k
vcyc1 cyc1s 0 {vdd*floor((hold-1)/2)}
vcyc0 cyc0s 0 {vdd*(hold-1-2*floor((hold-1)/2))}
rcyc1 cyc1s cyc1 1k
rcyc0 cyc0s cyc0 1k
xseq vdds 0 phi1 rst_n sleep cyc1 cyc0 pd cfrst ready gs_sequencer
cready ready 0 5f

* vsteps holds breakpoints 50 ps apart from 1 ns before to 4 ns after each phi1 edge, set by the
* control section: with the 10 ns steps of tran alone the sequencer's flops can miscount
vsteps steps 0 pwl(0 0 1 0)
rsteps steps 0 1meg

* gain setting, static while awake: gain1 gain0 of 00, 01, 10, 11 give 1, 2, 4, 8
.param gain=4
vgain1 gain1s 0 {gain>3 ? vdd : 0}
vgain0 gain0s 0 {(gain==2 || gain==8) ? vdd : 0}
rgain1 gain1s gain1 1k
rgain0 gain0s gain0 1k

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0 gs_stage

* next-stage load of 2 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
let edge = 2n
let start = 25n
let width = 4.948u
let points = floor((edge + 5n)/50p) + 1
let count = 2*ceil(tstop/10u)*points
let steps = 0*vector(2*count)
let i = 0
while i < count
  let window = floor(i/points)
  let odd = window - 2*floor(window/2)
  let steps[2*i] = start - 1n + odd*(edge + width) + 10u*floor(window/2) + 50p*(i - points*window)
  let i = i + 1
end
alter @vsteps[pwl] = steps
save v(outp) v(outn) v(phi1) v(phi2) v(pd) v(ready) v(inps) v(inns) i(vdd) i(vdds) v(cyc1) v(cyc0)
tran 10n $&tstop
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata stage.dat v(outp) v(outn) v(phi1) v(phi2) v(pd) v(ready) v(inps) v(inns) i(vdd) i(vdds) v(cyc1) v(cyc0)
.endc
.end
