gs_bias copies of iref into a tail finger and a folding finger, and its bias lines in power-down

vdd vdd 0 {vdd}
vref vref 0 {vdd}
vddc vddc 0 {vdd}
.param iref=1u
iref vref iref dc {iref}
vpd pd 0 0

xdut vdd 0 iref pd vbp vbpc vbn vbnc vctl0 vcmi vcmo gs_bias

* one tail finger of gs_ota with a tail cascode, drain held at the replica's tail node, which is
* the ota's at rest; the copies have their own supply, so that vdd carries the cell's current alone
xtail tailc vbp vddc vddc sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xtailcas taild vbpc tailc vddc sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
vtail taild tailhold 0
btail tailhold 0 v = v(xdut.rtail)

* one folding finger of gs_ota with an output cascode, drain held at the output common mode
xfold foldc vbn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xfoldcas foldd vbnc foldc 0 sky130_fd_pr__nfet_01v8 w=9 l=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
vfold foldd 0 {vdd/2}

.control
set num_threads=1
op
let itail = i(vtail)
let ifold = -i(vfold)
let tail_error = (itail/(0.25*@iref[dc]) - 1)*100
let fold_error = (ifold/(0.75*@iref[dc]) - 1)*100
let itail_ua = itail*1e6
let ifold_ua = ifold*1e6
let bias_ua = -i(vdd)*1e6
echo "tail_copy_error_pct = $&tail_error"
echo "fold_copy_error_pct = $&fold_error"
echo "itail_ua = $&itail_ua"
echo "ifold_ua = $&ifold_ua"
echo "bias_ua = $&bias_ua"
echo "tail_v = $&v(taild)"
echo "vcmo_v = $&v(vcmo)"
echo "vcmi_v = $&v(vcmi)"

* power-down: every clamp on, the ladder switch open
let vddv = v(vdd)
alter vpd $&vddv
op
let vbp_pd = (v(vdd) - v(vbp))*1e3
let vbpc_pd = (v(vdd) - v(vbpc))*1e3
let vctl0_pd = (v(vdd) - v(vctl0))*1e3
let vbn_pd = v(vbn)*1e3
let vbnc_pd = v(vbnc)*1e3
let vcmo_pd = v(vcmo)*1e3
let bias_pd = -i(vdd)*1e9
echo "vbp_pd_mv = $&vbp_pd"
echo "vbpc_pd_mv = $&vbpc_pd"
echo "vctl0_pd_mv = $&vctl0_pd"
echo "vbn_pd_mv = $&vbn_pd"
echo "vbnc_pd_mv = $&vbnc_pd"
echo "vcmo_pd_mv = $&vcmo_pd"
echo "bias_pd_na = $&bias_pd"
.endc
.end
