gs_switch and gs_cmfb switches: on-resistance at the voltages they pass
.include ../circuit/gs_stage.sp

vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vmid mid 0 {vdd/2}
vlow low 0 {vdd/10}
vpd pd 0 0

* 5 mV across each closed switch, the other pins held at their working levels
vtest test 0 {vdd/2+5m}
vtestl testl 0 {vdd/10+5m}

* in the runs of s1 to s4 every mode switch is open and the group plates sit at vcmi

* s1 closed, input to bottom plate
vs1 test s1in 0
xs1 vdd 0 s1in mid mid mid mid mid mid mid low hi 0 0 hi 0 hi
+ low low low low low low low low low low 0 hi 0 hi 0 hi gs_switch

* s2 closed, bottom plates shorted
vs2 test s2bot 0
xs2 vdd 0 mid mid s2bot mid mid mid mid mid low 0 hi hi 0 0 hi
+ low low low low low low low low low low 0 hi 0 hi 0 hi gs_switch

* s3 and s4 closed, top plates to vcmi and outputs shorted
vs3 testl s3top 0
vs4 test s4out 0
xs34 vdd 0 mid mid mid mid s3top low s4out mid low 0 hi 0 hi hi 0
+ low low low low low low low low low low 0 hi 0 hi 0 hi gs_switch

* mode switches closed as at gain 4, phase switches open
vmb test mbot 0
vmc test mcbot 0
vmt testl mtop 0
vmf testl mftop 0
xmode vdd 0 mid mid mid mid low low mid mid low 0 hi 0 hi 0 hi
+ mbot mid mcbot mid mtop low low low mftop low hi 0 hi 0 hi 0 gs_switch

* idle plates clamped to vcmi, every mode switch open
vkb testl kbot 0
vkt testl ktop 0
vkf testl kftop 0
xclamp vdd 0 mid mid mid mid low low mid mid low 0 hi 0 hi 0 hi
+ kbot low low low ktop low low low kftop low 0 hi 0 hi 0 hi gs_switch

* cmfb refresh path, one phase-1 and one phase-2 switch in series from outp to vcmo
vcm test cmout 0
xcm vdd 0 cmout mid mid mid mid hi 0 hi 0 pd gs_cmfb

.control
set num_threads=1
op
let ron_s1 = 5m / abs(i(vs1)) / 1k
let ron_s2 = 5m / abs(i(vs2)) / 1k
let ron_s3 = 5m / abs(i(vs3)) / 1k
let ron_s4 = 5m / abs(i(vs4)) / 1k
let ron_cmfb = 5m / abs(i(vcm)) / 2 / 1k
let ron_mode_bot_b = 5m / abs(i(vmb)) / 1k
let ron_mode_bot_c = 5m / abs(i(vmc)) / 1k
let ron_mode_top_f = 5m / abs(i(vmf)) / 1k
let ron_mode_top_b = 5m / abs(i(vmt)) / 1k
let ron_clamp_bot = 5m / abs(i(vkb)) / 1k
let ron_clamp_top = 5m / abs(i(vkt)) / 1k
let ron_clamp_top_f = 5m / abs(i(vkf)) / 1k
echo "ron_s1_kohm = $&ron_s1"
echo "ron_s2_kohm = $&ron_s2"
echo "ron_s3_kohm = $&ron_s3"
echo "ron_s4_kohm = $&ron_s4"
echo "ron_cmfb_kohm = $&ron_cmfb"
echo "ron_mode_bot_b_kohm = $&ron_mode_bot_b"
echo "ron_mode_bot_c_kohm = $&ron_mode_bot_c"
echo "ron_mode_top_b_kohm = $&ron_mode_top_b"
echo "ron_mode_top_f_kohm = $&ron_mode_top_f"
echo "ron_clamp_bot_kohm = $&ron_clamp_bot"
echo "ron_clamp_top_kohm = $&ron_clamp_top"
echo "ron_clamp_top_f_kohm = $&ron_clamp_top_f"
let phase = max(vecmax(ron_s1), max(vecmax(ron_s2), max(vecmax(ron_s4), vecmax(ron_cmfb))))
let mode = max(vecmax(ron_mode_bot_b), vecmax(ron_mode_bot_c))
let worst = max(phase, mode)
echo "ron_midrail_max_kohm = $&worst"
.endc
.end
