* gs_ota: folded-cascode ota with pmos input pair
.subckt gs_ota vdd vss inp inn outp outn vctl vctl0 vbp vbpc vbn vbnc

* tail, 20 fingers of 1.25/5 at 0.25 uA each as in the bias mirrors
* one finger an instance, as the layout extracts, because the kit's model gives an nf=2 device
* 1 to 1.5% more or less current than two single fingers, which the replica would not follow
xmtail1 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail2 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail3 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail4 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail5 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail6 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail7 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail8 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail9 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail10 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail11 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail12 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail13 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail14 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail15 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail16 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail17 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail18 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail19 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmtail20 tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* tail cascode, same fingers and density as the output cascodes so it can share vbpc
xmtailc1 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc2 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc3 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc4 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc5 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc6 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc7 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc8 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc9 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmtailc10 tail vbpc tailc vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* input pair, 100 um2 each for offset; bulk at tail avoids body effect
xminp foldn inp tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9
xminn foldp inn tail tail sky130_fd_pr__pfet_01v8 w=100 l=1 nf=8 ad=14.5 as=18.125 pd=102.32 ps=127.9

* folding sources, 10 fingers of 5/10 at 0.75 uA a side, 1.5 times the tail
* wide fingers keep vdsat near 0.13 V so the nmos stack holds the 1 V step at ss, 1.62 V, 70 C
xmfoldp1 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp2 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp3 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp4 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp5 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp6 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp7 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp8 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp9 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldp10 foldp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn1 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn2 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn3 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn4 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn5 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn6 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn7 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn8 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn9 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmfoldn10 foldn vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* nmos cascodes, weak inversion for a low vdsat and a high folding-node pole
xmcasn_p outp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74
xmcasn_n outn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=45 l=1 nf=5 ad=7.83 as=7.83 pd=55.74 ps=55.74

* pmos cascodes, 10 fingers of 2.5/1 at 0.5 uA, weak inversion
xmcasp_p1 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p2 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p3 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p4 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p5 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p6 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p7 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p8 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p9 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_p10 outp vbpc loadp vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n1 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n2 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n3 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n4 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n5 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n6 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n7 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n8 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n9 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmcasp_n10 outn vbpc loadn vdd sky130_fd_pr__pfet_01v8 w=2.5 l=1 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58

* loads, 20 fingers of 1.25/5 a side, 16 at vctl0 and 4 at vctl
xmloadp1 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp2 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp3 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp4 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp5 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp6 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp7 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp8 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp9 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp10 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp11 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp12 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp13 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp14 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp15 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadp16 loadp vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctlp1 loadp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctlp2 loadp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctlp3 loadp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctlp4 loadp vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn1 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn2 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn3 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn4 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn5 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn6 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn7 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn8 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn9 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn10 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn11 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn12 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn13 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn14 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn15 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmloadn16 loadn vctl0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctln1 loadn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctln2 loadn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctln3 loadn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
xmctln4 loadn vctl vdd vdd sky130_fd_pr__pfet_01v8 w=1.25 l=5 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08

.ends gs_ota
