* gs_cmfb: two-capacitor switched common-mode feedback
.subckt gs_cmfb vdd vss outp outn vctl vcmo vctl0 c1 c1b c2 c2b pd

* sense capacitors, 0.1 pF
* c1 is the mim bottom plate and faces the outputs, the top plate faces vctl
xccp vctl outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
xccn vctl outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* refresh capacitors, 0.4 pF
xcrp refp2 refp1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcrn refn2 refn1 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99

* charge to vcmo and vctl0 while c1 is high
* the mid-rail switches are two fingers of 5 um (nfet) and 3 um (pfet), single-finger instances
* as the layout extracts; the nfet keeps the refresh path under 10 kohm at ss 0.81 V.
* the nfet at vctl0 is 1 um. the pfet at vctl0 is 7 um because its channel charge, left on cr
* as c1 falls, offsets what the pfet at vctl leaves there; it raises the cell's refresh error and
* lowers the sampled common mode, where the pfet at vctl lowers both
xs1pan1 refp1 c1 vcmo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1pan2 refp1 c1 vcmo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1pap1 refp1 c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1pap2 refp1 c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1pbn refp2 c1 vctl0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1pbp refp2 c1b vctl0 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xs1nan1 refn1 c1 vcmo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1nan2 refn1 c1 vcmo vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs1nap1 refn1 c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1nap2 refn1 c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs1nbn refn2 c1 vctl0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1nbp refn2 c1b vctl0 vdd sky130_fd_pr__pfet_01v8 w=7 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* across the sense capacitors while c2 is high
* cr leaves vctl as c2 falls, so these switches set the sampled common mode. the pfet at vctl is
* 4 um against the 1 um nfet and sets the sampled common mode, with the pfet at vctl0 setting
* the cell's refresh error; together they centre both over the corners
xs2pan1 refp1 c2 outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2pan2 refp1 c2 outp vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2pap1 refp1 c2b outp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pap2 refp1 c2b outp vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2pbn refp2 c2 vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2pbp refp2 c2b vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xs2nan1 refn1 c2 outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2nan2 refn1 c2 outn vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xs2nap1 refn1 c2b outn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2nap2 refn1 c2b outn vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xs2nbn refn2 c2 vctl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2nbp refn2 c2b vctl vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* power-down clamp of vctl to vdd
* long and narrow because its off leakage charges vctl during conversion
xpdi pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclamp vctl pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down clamps of the outputs to vdd
* with vctl also at vdd each cc wakes empty, within about 0.2 V of its target vcmo - vctl0
* at every corner, whatever the length of the sleep
xclop outp pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclon outn pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends gs_cmfb
