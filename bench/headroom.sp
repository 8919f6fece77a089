gs_ota output stacks at the 1 v step: drain-source voltage against vdsat across the reference current

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vref vref 0 {vdd}
iref vref iref dc 1u
vpd pd 0 0

xbias vddb 0 iref pd vbp vbpc vbn vbnc vctl0 vcmi vcmo gs_bias
xota vdd 0 inp inn outp outn vctl vctl0 vbp vbpc vbn vbnc gs_ota

* outputs held 0.5 v either side of vcmo, so outn carries the nmos stack's worst case and outp the pmos one's;
* a second sweep at zero swing gives the input that the quiescent outputs need
.param swing=0.5
boutp outps 0 v = v(vcmo) + swing
boutn outns 0 v = v(vcmo) - swing
vmp outp outps 0
vmn outn outns 0

* the summing nodes and vctl are servoed until the held outputs take no current, as the settled loop leaves them
binp inp 0 v = v(vcmi) - 5e8*(i(vmp) - i(vmn))
binn inn 0 v = v(vcmi) + 5e8*(i(vmp) - i(vmn))
bctl vctl 0 v = v(vctl0) + 1e9*(i(vmp) + i(vmn))

* copies of one finger of each stack device, terminals following the probed nodes, for their vdsat;
* the drawn cells are extracted, which renames their devices. the copies have their own supply, so
* the currents of vdd and vddb are those of gs_ota and gs_bias
etail_d tail_d 0 xota.tailc 0 1
xtail tail_d vbp vddr vddr sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
etailc_d tailc_d 0 xota.tail 0 1
etailc_s tailc_s 0 xota.tailc 0 1
xtailc tailc_d vbpc tailc_s vddr sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
efold_d fold_d 0 xota.foldn 0 1
xfold fold_d vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
ecasn_d casn_d 0 outn 0 1
ecasn_s casn_s 0 xota.foldn 0 1
xcasn casn_d vbnc casn_s 0 sky130_fd_pr__nfet_01v8 w=45 l=1 nf=5 ad=13.05 as=13.05 pd=90.58 ps=90.58
ecasp_d casp_d 0 outp 0 1
ecasp_s casp_s 0 xota.loadp 0 1
xcasp casp_d vbpc casp_s vddr sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
eload_d load_d 0 xota.loadp 0 1
xload load_d vctl0 vddr vddr sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

* the vbp and vbn reference fingers of gs_bias, whose drains the tail and folding fingers copy
epref_d pref_d 0 xbias.pa 0 1
xpref pref_d vbp vddr vddr sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
enref_d nref_d 0 xbias.nb 0 1
xnref nref_d vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

.control
set num_threads=1
save i(vdd) i(vddb) v(vdd) v(outp) v(outn) v(vbnc) v(vbpc) v(vctl) v(vctl0) v(inp) v(inn)
+ v(xota.tail) v(xota.tailc) v(xota.foldn) v(xota.loadp)
+ @m.xtail.msky130_fd_pr__pfet_01v8[vdsat] @m.xtailc.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xfold.msky130_fd_pr__nfet_01v8[vdsat] @m.xcasn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcasp.msky130_fd_pr__pfet_01v8[vdsat] @m.xload.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xpref.msky130_fd_pr__pfet_01v8[vdsat] @m.xnref.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xtail.msky130_fd_pr__pfet_01v8[id] @m.xfold.msky130_fd_pr__nfet_01v8[id] v(vddb) v(xbias.pa) v(xbias.nb)
* 0.25 to 1.5 ua in 0.05 ua steps
dc iref 0.25u 1.5u 0.05u
let iref_ua = "i-sweep"*1e6
let tail_vds = v(vdd) - v(xota.tailc)
let tailc_vds = v(xota.tailc) - v(xota.tail)
let fold_vds = v(xota.foldn)
let casn_vds = v(outn) - v(xota.foldn)
let casp_vds = v(xota.loadp) - v(outp)
let load_vds = v(vdd) - v(xota.loadp)
let pref_vds = v(vddb) - v(xbias.pa)
let nref_vds = v(xbias.nb)
let tail_vdsat = abs(@m.xtail.msky130_fd_pr__pfet_01v8[vdsat])
let tailc_vdsat = abs(@m.xtailc.msky130_fd_pr__pfet_01v8[vdsat])
let fold_vdsat = abs(@m.xfold.msky130_fd_pr__nfet_01v8[vdsat])
let casn_vdsat = abs(@m.xcasn.msky130_fd_pr__nfet_01v8[vdsat])
let casp_vdsat = abs(@m.xcasp.msky130_fd_pr__pfet_01v8[vdsat])
let load_vdsat = abs(@m.xload.msky130_fd_pr__pfet_01v8[vdsat])
let pref_vdsat = abs(@m.xpref.msky130_fd_pr__pfet_01v8[vdsat])
let nref_vdsat = abs(@m.xnref.msky130_fd_pr__nfet_01v8[vdsat])
let tail_id = abs(@m.xtail.msky130_fd_pr__pfet_01v8[id])
let fold_id = abs(@m.xfold.msky130_fd_pr__nfet_01v8[id])
let vid = v(inp) - v(inn)
let vctl_gap = v(vctl) - v(vctl0)

* device parameters are not saved again after a reset, so the quiescent sweep comes last
alterparam swing=0
reset
dc iref 0.25u 1.5u 0.05u
let vid_quiescent = v(inp) - v(inn)
let ota_ua = -i(vdd)*1e6
let bias_ua = -i(vddb)*1e6
setplot dc1
* the closed loop falls short of the 1 v step by about this input over beta
let step_vid_mv = (vid - dc2.vid_quiescent)*1e3
let ota_ua = dc2.ota_ua
let bias_ua = dc2.bias_ua
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata headroom.dat iref_ua tail_vds tail_vdsat tailc_vds tailc_vdsat fold_vds fold_vdsat
+ casn_vds casn_vdsat casp_vds casp_vdsat load_vds load_vdsat pref_vds pref_vdsat nref_vds nref_vdsat tail_id fold_id vid vctl_gap step_vid_mv ota_ua bias_ua
.endc
.end
