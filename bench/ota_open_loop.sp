gs_ota open-loop differential gain with its phase 2 load, output common mode held by a dc servo

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}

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

* inputs at vcmi, 1 v differential ac
vinp inp 0 dc {vdd/10} ac 0.5
vinn inn 0 dc {vdd/10} ac 0.5 180

xdut vdd 0 inp inn outp outn vctl0 vctl0 vbp vbpc vbn vbnc gs_ota

* load of each side in phase 2: the next stage, cf in series with cs and the ota input, cc plus cr
xloadp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
xloadn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.62 l=31.62
cfbp outp 0 0.42p
cfbn outn 0 0.42p
ccmp outp 0 0.5p
ccmn outn 0 0.5p

* output common mode held at vdd/2 by a servo on the load gates, closed at dc only, so the
* ac gain is open loop; vctl is tied to vctl0, as the cmfb leaves it with a balanced branch
bservo servo 0 v = {vdd-1.1} + 1000*((v(outp)+v(outn))/2 - {vdd/2})
lservo servo vctl0 1t
cservo vctl0 0 1

.control
set num_threads=1
op
let iota = -i(vdd)*1e6
let vocm = (v(outp)+v(outn))/2
let vctl = v(vctl0)
echo "iota_ua = $&iota"
echo "vocm_v = $&vocm"
echo "vctl_v = $&vctl"

ac dec 20 10 1g
let vod = v(outp) - v(outn)
let adb = db(vod)
let phase = cph(vod)*180/pi
meas ac a0_db find adb at=10
meas ac ugf_hz when adb=0
meas ac phase_ugf_deg find phase when adb=0
let ugf_mhz = ugf_hz/1e6
let pm_open = 180 + phase_ugf_deg - phase[0]
echo "ugf_mhz = $&ugf_mhz"
echo "pm_open_deg = $&pm_open"
.endc
.end
