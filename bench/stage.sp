gs_stage with its sequencer: sleep, wake, burst, short sleep, wake, dc levels
.include ../circuit/gs_stage.sp
.include ../build/rtl/gs_sequencer.sp

* klu, about a fifth faster here than the default sparse solver with the same figures;
* the noise deck keeps sparse, since klu breaks .noise
.option klu

* separate supplies for the macro, the sequencer and the reference
vdd vdd 0 {vdd}
vdds vdds 0 {vdd}
vref vref 0 {vdd}
* reference current, a parameter for runs across its tolerance
.param iref=1u
iref vref iref dc {iref}

* two-phase clock, 100 kHz by default, 50 ns gaps, through the driver impedance
.param period=10u
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n {period/2 - 52n} {period})
vphi2 phi2s 0 pulse(0 {vdd} {period/2 + 25n} 2n 2n {period/2 - 52n} {period})
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* schedule in periods: release at 2.5, ready hold periods after the next phi1 rise, ten
* conversions, sleep for 5.3, release, ready, ten conversions, then five dc levels of two each
.param hold=4
.param ready1={(3 + hold)*period + 25n}
.param sleep2={ready1 + 10.2*period - 25n}
.param wake2={sleep2 + 5.3*period}
.param ready2={wake2 + (0.5 + hold)*period + 25n}
.param levels={ready2 + 10.05*period - 25n}
.param tstop={levels + 9.95*period}
.csparam tstop={tstop}
.csparam period={period}
.csparam hold={hold}

* gain setting, static while awake: gain1 gain0 of 00, 01, 10, 11 give 1, 2, 4, 8. The pins
* move to gain_after halfway through the second sleep
.param gain=4
.param gain_after={gain}
.param change={sleep2 + 2.65*period}
vgain1 gain1s 0 pwl(0 {gain>3 ? vdd : 0} {change} {gain>3 ? vdd : 0} {change+2n} {gain_after>3 ? vdd : 0})
vgain0 gain0s 0 pwl(0 {(gain==2 || gain==8) ? vdd : 0} {change} {(gain==2 || gain==8) ? vdd : 0}
+ {change+2n} {(gain_after==2 || gain_after==8) ? vdd : 0})
rgain1 gain1s gain1 1k
rgain0 gain0s gain0 1k

* input at vdd/2: 0.25 V for both bursts, then dc levels, written for gain 4 and scaled by 4/gain
* so that every setting sees the same outputs
.param vcm={vdd/2}
.param scale={4/gain}
vinp inps 0 pwl(0 {vcm+0.125*scale} 10n {vcm-0.075*scale} {2*period} {vcm-0.075*scale} {2*period+10n} {vcm-0.0375*scale}
+ {4*period} {vcm-0.0375*scale} {4*period+10n} {vcm} {6*period} {vcm} {6*period+10n} {vcm+0.0375*scale}
+ {8*period} {vcm+0.0375*scale} {8*period+10n} {vcm+0.075*scale}) td={levels}
vinn inns 0 pwl(0 {vcm-0.125*scale} 10n {vcm+0.075*scale} {2*period} {vcm+0.075*scale} {2*period+10n} {vcm+0.0375*scale}
+ {4*period} {vcm+0.0375*scale} {4*period+10n} {vcm} {6*period} {vcm} {6*period+10n} {vcm-0.0375*scale}
+ {8*period} {vcm-0.0375*scale} {8*period+10n} {vcm-0.075*scale}) td={levels}
rinp inps inp 1k
rinn inns inn 1k

* sequencer: reset pulse, sleep windows, cycles = hold - 1
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
vsleep sleeps 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period+2n} 0 {sleep2} 0 {sleep2+2n} {vdd}
+ {wake2} {vdd} {wake2+2n} 0)
rrst rsts rst_n 1k
rsleep sleeps sleep 1k
vcyc2 cyc2s 0 {vdd*floor((hold-1)/4)}
vcyc1 cyc1s 0 {vdd*(floor((hold-1)/2)-2*floor((hold-1)/4))}
vcyc0 cyc0s 0 {vdd*(hold-1-2*floor((hold-1)/2))}
rcyc2 cyc2s cyc2 1k
rcyc1 cyc1s cyc1 1k
rcyc0 cyc0s cyc0 1k
xseq vdds 0 phi1 rst_n sleep cyc2 cyc1 cyc0 pd cfrst ready gs_sequencer
cready ready 0 5f

* vsteps holds breakpoints 50 ps apart from 1 ns before to 4 ns after each phi1 edge from each
* release to the tenth conversion after its ready, set by the control section: with the coarse
* steps of tran alone the sequencer's flops can miscount, and the sampled common mode moves by
* up to 1.5 mV
vsteps steps 0 pwl(0 0 1 0)
rsteps steps 0 1meg

xdut vdd 0 inp inn outp outn iref phi1 phi2 pd cfrst gain1 gain0 gs_stage

* next-stage load of 2 pF a side
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62

.control
set num_threads=1
let edge = 2n
let start = 25n
let width = period/2 - 52n
let points = floor((edge + 5n)/50p) + 1
let periods = hold + 10
let count = 2*2*periods*points
let steps = 0*vector(2*count)
let i = 0
while i < count
  let window = floor(i/points)
  let odd = window - 2*floor(window/2)
  let cycle = floor(window/2)
  let k = 3 + cycle + 6*floor(cycle/periods)
  let steps[2*i] = start - 1n + odd*(edge + width) + period*k + 50p*(i - points*window)
  let i = i + 1
end
alter @vsteps[pwl] = steps
save v(outp) v(outn) v(phi1) v(phi2) v(pd) v(ready) v(inps) v(inns) i(vdd) i(vdds) v(cyc2) v(cyc1) v(cyc0) v(gain1) v(gain0)

* steps of up to 50 ns between the breakpoints; the design notes compare them with 10 ns steps
tran 10n $&tstop 0 50n
set wr_vecnames
set wr_singlescale
option numdgt=9
wrdata stage.dat v(outp) v(outn) v(phi1) v(phi2) v(pd) v(ready) v(inps) v(inns) i(vdd) i(vdds) v(cyc2) v(cyc1) v(cyc0) v(gain1) v(gain0)
.endc
.end
