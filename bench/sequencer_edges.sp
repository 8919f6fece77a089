gs_sequencer gate netlist alone: two wake-ups at every reset hold and phi1 edge
.include ../build/rtl/gs_sequencer.sp

vdds vdds 0 {vdd}
.csparam supply={vdd}

* phi1 through the driver impedance; the control section sets its edges
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u)
rphi1 phi1s phi1 1k
cphi1 phi1 0 5f

* release at 25 us, sleep 5 us after the latest ready (hold 4) and release 10 us later
vrst rsts 0 pwl(0 0 1u 0 1.002u {vdd})
vsleep sleeps 0 pwl(0 {vdd} 25u {vdd} 25.002u 0 75u 0 75.002u {vdd} 85u {vdd} 85.002u 0)
rrst rsts rst_n 1k
rsleep sleeps sleep 1k

* cycles = hold - 1, set by the control section
vcyc1 cyc1s 0 0
vcyc0 cyc0s 0 0
rcyc1 cyc1s cyc1 1k
rcyc0 cyc0s cyc0 1k
xseq vdds 0 phi1 rst_n sleep cyc1 cyc0 pd cfrst ready gs_sequencer

* estimated loads of the macro's pd and cfrst pins
cpd pd 0 20f
ccfrst cfrst 0 10f
cready ready 0 5f

* vsteps holds breakpoints 50 ps apart from 1 ns before to 4 ns after each phi1 edge, set by the
* control section: with the 10 ns steps of tran alone the flops miscount at 5 and 10 ns edges
vsteps steps 0 pwl(0 0 1 0)
rsteps steps 0 1meg

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9
save v(phi1) v(sleep) v(pd) v(ready)
foreach edge 2n 5n 10n
  foreach hold 1 2 3 4
    let edge = $edge
    let width = 4.95u - edge
    let start = 26n - edge/2
    alter @vphi1[pulse] = [ 0 $&supply $&start $&edge $&edge $&width 10u ]
    let cycles = $hold - 1
    let high = supply*floor(cycles/2)
    let low = supply*(cycles - 2*floor(cycles/2))
    alter vcyc1 $&high
    alter vcyc0 $&low
    let points = floor((edge + 5n)/50p) + 1
    let count = 2*14*points
    let steps = 0*vector(2*count)
    let i = 0
    while i < count
      let window = floor(i/points)
      let odd = window - 2*floor(window/2)
      let steps[2*i] = start - 1n + odd*(edge + width) + 10u*floor(window/2) + 50p*(i - points*window)
      let i = i + 1
    end
    alter @vsteps[pwl] = steps
    tran 10n 135u
    wrdata sequencer_{$edge}_{$hold}.dat v(phi1) v(sleep) v(pd) v(ready)
  end
end
.endc
.end
