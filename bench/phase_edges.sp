gs_phase edges at the end of phase 1: S3, S1 and S2 gates under the loads of gs_switch and gs_cmfb

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
.csparam vdd={vdd}

* bias lines from kit diodes sized and fed as the references in gs_bias, so they follow the corner
.param iunit=0.25u
xmpref pref vbp vddb vddb sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmprefc vbp vbpc pref vddb sky130_fd_pr__pfet_01v8 w=1.25 l=1 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
ibp vbp 0 {iunit}
xmpb vbpc vbpc vddb vddb sky130_fd_pr__pfet_01v8 w=0.84 l=15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
ibpc vbpc 0 {iunit}
xmnref nref vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmnrefc vbn vbnc nref 0 sky130_fd_pr__nfet_01v8 w=6.75 l=1 nf=1 ad=1.9575 as=1.9575 pd=14.08 ps=14.08
ibn vddb vbn {3*iunit}
xmnb vbnc vbnc 0 0 sky130_fd_pr__nfet_01v8 w=0.7 l=20 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
ibnc vddb vbnc {iunit}

* non-overlapping phases at 100 kHz, 50 ns gaps, through the driver impedance
vphi1 phi1s 0 pulse(0 {vdd} 25n 2n 2n 4.948u 10u)
vphi2 phi2s 0 pulse(0 {vdd} 5.025u 2n 2n 4.948u 10u)
rphi1 phi1s phi1 1k
rphi2 phi2s phi2 1k

* power-down released at 1 us, the reset hold released just after the second phi1 rise; gain 4
vpd pds 0 pwl(0 {vdd} 1u {vdd} 1.002u 0)
vcfrst cfrsts 0 pwl(0 {vdd} 10.05u {vdd} 10.052u 0)
rpd pds pd 1k
rcfrst cfrsts cfrst 1k
vgain1 gain1 0 {vdd}
vgain0 gain0 0 0

xdut vdd 0 phi1 phi2 pd cfrst ps psb pa pab pr prb c1 c1b c2 c2b
+ gain1 gain0 enb enbb enc encb enf enfb vbp vbn gs_phase

* each output loaded by the gates it drives in the stage, kit devices of the same sizes whose
* channels sit at the dc voltage they pass there: the inputs, bottom plates, outputs and cmfb
* plates near vdd/2, the top plates at vcmi, vctl and vctl0 near vdd - 1.1 V
vmid mid 0 {vdd/2}
vcmi cmi 0 {vdd/10}
vctl ctl 0 {vdd-1.1}

* s1: ps and psb
xs1pn mid ps mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs1nn mid ps mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs1pp mid psb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs1np mid psb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* s2: pa and pab
xs2n mid pa mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs2p mid pab mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* s3 and s4: pr and prb
xs3pn cmi pr cmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3nn cmi pr cmi 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3pp cmi prb cmi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs3np cmi prb cmi vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xs4n mid pr mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xs4p mid prb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* c1 and c1b drive the cmfb's c2 pins, c2 and c2b its c1 pins
xc1n1 mid c1 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1n2 mid c1 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1n3 mid c1 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1n4 mid c1 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1n5 ctl c1 ctl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1n6 ctl c1 ctl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc1p1 mid c1b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1p2 mid c1b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1p3 mid c1b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1p4 mid c1b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc1p5 ctl c1b ctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc1p6 ctl c1b ctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc2n1 mid c2 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2n2 mid c2 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2n3 mid c2 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2n4 mid c2 mid 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc2n5 ctl c2 ctl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2n6 ctl c2 ctl 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2p1 mid c2b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p2 mid c2b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p3 mid c2b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p4 mid c2b mid vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xc2p5 ctl c2b ctl vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xc2p6 ctl c2b ctl vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* mode switches, static
xenb1 cmi enb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb2 cmi enb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenb3 mid enb mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xenb4 mid enb mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xenbb1 cmi enbb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbb2 cmi enbb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbb3 cmi enbb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbb4 cmi enbb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenbb5 mid enbb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xenbb6 mid enbb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xenc1 cmi enc cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenc2 cmi enc cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenc3 mid enc mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xenc4 mid enc mid 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xencb1 cmi encb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencb2 cmi encb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencb3 cmi encb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencb4 cmi encb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xencb5 mid encb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xencb6 mid encb mid vdd sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xenf1 cmi enf cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenf2 cmi enf cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenfb1 cmi enfb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xenfb2 cmi enfb cmi 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.control
set num_threads=1
save v(ps) v(psb) v(pa) v(pab) v(pr) v(prb)
tran 0.1n 15.6u 0 0.5n

* a gate within 10 % of vdd of its off rail leaves every device of its switch off for any plate
* voltage between the rails. S3 and S1 count as off only from there, and S1 as opening and S2 as
* conducting as soon as a gate leaves that band, so both figures are lower bounds of the real
* spacing and a floor of 0 ns keeps the sampling on the bottom plate
let lo = 0.1*vdd
let hi = 0.9*vdd
meas tran pr_off when v(pr)=$&lo fall=1 from=14.9u
meas tran prb_off when v(prb)=$&hi rise=1 from=14.9u
meas tran ps_opening when v(ps)=$&hi fall=1 from=14.9u
meas tran psb_opening when v(psb)=$&lo rise=1 from=14.9u
meas tran ps_off when v(ps)=$&lo fall=1 from=14.9u
meas tran psb_off when v(psb)=$&hi rise=1 from=14.9u
meas tran pa_on when v(pa)=$&lo rise=1 from=14.9u
meas tran pab_on when v(pab)=$&hi fall=1 from=14.9u
meas tran pa_top when v(pa)=$&hi rise=1 from=14.9u

let s3_off = pr_off
if prb_off > pr_off
  let s3_off = prb_off
end
let s1_opening = ps_opening
if psb_opening < ps_opening
  let s1_opening = psb_opening
end
let s1_off = ps_off
if psb_off > ps_off
  let s1_off = psb_off
end
let s2_on = pa_on
if pab_on < pa_on
  let s2_on = pab_on
end
let s3_to_s1 = (s1_opening - s3_off)*1e9
let s1_to_s2 = (s2_on - s1_off)*1e9
let ps_delay = (ps_off - pr_off)*1e9
let pa_rise = (pa_top - pa_on)*1e9
echo "s3_to_s1_ns = $&s3_to_s1"
echo "s1_to_s2_ns = $&s1_to_s2"
echo "ps_after_pr_ns = $&ps_delay"
echo "pa_rise_ns = $&pa_rise"
.endc
.end
