gs_switch on-resistance of S1, S2, S4 and the bottom-plate group gates at the voltages they pass

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlow low 0 {vdd/10}

* every phase and mode gate closed except the clamps; the level sweeps vdd/2 +-0.5 V
vsweep sweep 0 0
blevel level 0 v = {vdd/2} + v(sweep)
vdrop test level 5m

* 5 mV across S1 and the group gates of both sides, sensed at their outer terminals
vs1p test inp 0
vs1n test inn 0
vbbp test botbp 0
vbbn test botbn 0
vbcp test botcp 0
vbcn test botcn 0
vbotp level botp 0

* S2 sees no drop in the first sweep and 5 mV in the second, in which the n-side gates have none
vshort shorted level 0
vbotn shorted botn 0

* S4 sensed at outp, S3 and the top-plate switches between nodes held at vcmi
vs4 test outp 0
voutn level outn 0

xdut vdd 0 inp inn botp botn low low outp outn low hi 0 hi 0 hi 0
+ botbp botbn botcp botcn low low low low low low hi 0 hi 0 hi 0 gs_switch

.control
set num_threads=1
dc vsweep -0.5 0.5 0.025
let ron_s1p = 5m / abs(i(vs1p)) / 1k
let ron_s1n = 5m / abs(i(vs1n)) / 1k
let ron_bbp = 5m / abs(i(vbbp)) / 1k
let ron_bbn = 5m / abs(i(vbbn)) / 1k
let ron_bcp = 5m / abs(i(vbcp)) / 1k
let ron_bcn = 5m / abs(i(vbcn)) / 1k
let ron_s4 = 5m / abs(i(vs4)) / 1k
let ron_s1 = max(ron_s1p, ron_s1n)
let ron_group = max(max(ron_bbp, ron_bbn), max(ron_bcp, ron_bcn))

* index 20 is vdd/2, 15 to 25 the input swing of the 1 V step at gain 4, the whole sweep that at gain 1
let s1_mid = ron_s1[20]
let group_mid = ron_group[20]
let s4_mid = ron_s4[20]
let s1_gain4 = vecmax(ron_s1[15,25])
let group_gain4 = vecmax(ron_group[15,25])
let s1_gain1 = vecmax(ron_s1)

alter vshort dc = 5m
dc vsweep -0.5 0.5 0.025
let ron_s2 = 5m / abs(i(vbotn)) / 1k
let s2_mid = ron_s2[20]

let worst = max(max(dc1.s1_mid, dc1.group_mid), max(s2_mid, dc1.s4_mid))
echo "ron_s1_kohm = $&dc1.s1_mid"
echo "ron_group_kohm = $&dc1.group_mid"
echo "ron_s2_kohm = $&s2_mid"
echo "ron_s4_kohm = $&dc1.s4_mid"
echo "ron_midrail_max_kohm = $&worst"
echo "ron_s1_swing_gain4_kohm = $&dc1.s1_gain4"
echo "ron_group_swing_gain4_kohm = $&dc1.group_gain4"
echo "ron_s1_swing_gain1_kohm = $&dc1.s1_gain1"
.endc
.end
