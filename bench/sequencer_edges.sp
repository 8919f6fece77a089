gs_sequencer gate netlist alone: two wake-ups at one reset hold and phi1 edge
.include ../build/rtl/gs_sequencer.sp

* klu, about a fifth faster here than the default sparse solver with the same figures;
* the noise deck keeps sparse, since klu breaks .noise
.option klu

* phi1 edge and reset hold in periods, one pair a run
.param edge=2n
.param hold=1
.param period=10u

* release at 2.5 periods, sleep 5 us after each ready and release one period later
.param sleep1={(3.5 + hold)*period}
.param wake2={sleep1 + period}
.param tstop={(5.5 + 2*hold)*period}
.csparam edge={edge}
.csparam hold={hold}
.csparam period={period}
.csparam tstop={tstop}

vdds vdds 0 {vdd}

* phi1 through the driver impedance, rising edge centred 26 ns into the period
vphi1 phi1s 0 pulse(0 {vdd} {26n - edge/2} {edge} {edge} {period/2 - 50n - edge} {period})
rphi1 phi1s phi1 1k
cphi1 phi1 0 5f

vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
vsleep sleeps 0 pwl(0 {vdd} {2.5*period} {vdd} {2.5*period + 2n} 0 {sleep1} 0 {sleep1 + 2n} {vdd}
+ {wake2} {vdd} {wake2 + 2n} 0)
rrst rsts rst_n 1k
rsleep sleeps sleep 1k

* cycles = hold - 1
vcyc2 cyc2s 0 {vdd*floor((hold - 1)/4)}
vcyc1 cyc1s 0 {vdd*(floor((hold - 1)/2) - 2*floor((hold - 1)/4))}
vcyc0 cyc0s 0 {vdd*(hold - 1 - 2*floor((hold - 1)/2))}
rcyc2 cyc2s cyc2 1k
rcyc1 cyc1s cyc1 1k
rcyc0 cyc0s cyc0 1k
xseq vdds 0 phi1 rst_n sleep cyc2 cyc1 cyc0 pd cfrst ready gs_sequencer

* estimated loads of the macro's pd and cfrst pins
cpd pd 0 20f
ccfrst cfrst 0 10f
cready ready 0 5f

* vsteps holds breakpoints 50 ps apart from 1 ns before to 4 ns after each phi1 edge while the
* flops are out of reset, set by the control section: with the coarse steps of tran alone the
* flops miscount at 5 and 10 ns edges
vsteps steps 0 pwl(0 0 1 0)
rsteps steps 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
save v(phi1) v(sleep) v(pd) v(ready) v(cyc2) v(cyc1) v(cyc0)

* awake periods 3 to 3 + hold, then 5 + hold to 5 + 2*hold
let start = 26n - edge/2
let width = period/2 - 50n - edge
let points = floor((edge + 5n)/50p) + 1
let periods = hold + 1
let count = 2*2*periods*points
let steps = 0*vector(2*count)
let i = 0
while i < count
  let window = floor(i/points)
  let odd = window - 2*floor(window/2)
  let cycle = floor(window/2)
  let k = 3 + cycle + floor(cycle/periods)
  let steps[2*i] = start - 1n + odd*(edge + width) + period*k + 50p*(i - points*window)
  let i = i + 1
end
alter @vsteps[pwl] = steps

* steps of up to 50 ns away from the breakpoints, as in the stage bench
tran 10n $&tstop 0 50n
wrdata sequencer.dat v(phi1) v(sleep) v(pd) v(ready) v(cyc2) v(cyc1) v(cyc0)
.endc
.end
