gs_cmfb refresh of vctl: outputs held 50 mV above vcmo, thirty periods of the 100 kHz phases

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vcmo vcmo 0 {vdd/2}

* bias lines from kit diodes sized and fed as the references in gs_bias, so they follow the corner
.param iunit=0.25u
xmpref pa vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmprefc vbp vbpc pa vddb sky130_fd_pr__pfet_01v8 w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
ibp vbp 0 {iunit}
xmpb vbpc vbpc vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ibpc vbpc 0 {iunit}
xmnref nb vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnrefc vbn vbnc nb 0 sky130_fd_pr__nfet_01v8 w=6.75 l=1 nf=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
ibn vddb vbn {3*iunit}
xmnb vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
ibnc vddb vbnc {iunit}

* vctl loaded by an ota at its operating point, outputs held at vdd/2; a dc servo sets vctl0 for a
* balanced branch, the ideal replica, and its capacitor holds vctl0 through the transient
vcmi vcmi 0 {vdd/10}
xota vdd 0 vcmi vcmi otap otan vctl vctl0 vbp vbpc vbn vbnc gs_ota
vholdp otap 0 {vdd/2}
vholdn otan 0 {vdd/2}
bservo servo 0 v = {vdd-1.1} + 1e7*(i(vholdp) + i(vholdn))
lservo servo vctl0 1t
cservo vctl0 0 1

* outputs at a common mode 50 mV above vcmo, no differential part
.param verror=0.05
voutp outps 0 {vdd/2+verror}
voutn outns 0 {vdd/2+verror}
routp outps outp 1k
routn outns outn 1k

* non-overlapping phases, 50 ns gaps, 2 ns edges
vc1 c1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u)
vc1b c1bs 0 pulse({vdd} 0 25n 2n 2n 4.948u 10u)
vc2 c2s 0 pulse(0 {vdd} 5.025u 2n 2n 4.948u 10u)
vc2b c2bs 0 pulse({vdd} 0 5.025u 2n 2n 4.948u 10u)
rc1 c1s c1 1k
rc1b c1bs c1b 1k
rc2 c2s c2 1k
rc2b c2bs c2b 1k
vpds pds 0 0
rpd pds pd 1k

xdut vdd 0 outp outn vctl vcmo vctl0 c1 c1b c2 c2b pd gs_cmfb

* vctl starts at vctl0, so cc holds 50 mV less than its target; the switch opens before the first phase 2
vinit init 0 pwl(0 {vdd} 3u {vdd} 3.01u 0)
sinit vctl vctl0 init 0 swinit
.model swinit sw vt={vdd/2} vh=0 ron=10 roff=1e15

.control
set num_threads=1
save v(vctl) v(vctl0) v(outp) v(outn) v(vcmo)
tran 10n 300u

* a uniform 10 ns grid, so that index n is the time n*10 ns and no measure prints its intermediate vectors
linearize v(vctl) v(vctl0) v(outp) v(outn) v(vcmo)
let vctl = v(vctl)

* before the first refresh, at the end of the first three phase 2 intervals, and settled
let v0 = vctl[495]
let v1 = vctl[995]
let v2 = vctl[1995]
let v3 = vctl[2995]
let hold1 = vctl[29495]
let hold2 = vctl[29995]
let target = v(vctl0)[29995] + (v(outp)[29995] + v(outn)[29995])/2 - v(vcmo)[29995]

* the ratio is taken between whole periods, because the first step lacks the charge that the
* phase 2 switches inject when they open; with the outputs held it is (Cg + 2Cc)/(Cg + 2Cc + 2Cr),
* where Cg is the gate load on vctl, and not the Cc/(Cc + Cr) of the closed loop, where vctl is pinned
let vctl_step = (v1 - v0)*1e3
let ratio = (v3 - v2)/(v2 - v1)
let vctl_error = (hold2 - target)*1e3
let ripple = (hold2 - hold1)*1e3
echo "vctl_step_mv = $&vctl_step"
echo "refresh_ratio = $&ratio"
echo "vctl_error_mv = $&vctl_error"
echo "vctl_ripple_mv = $&ripple"
.endc
.end
