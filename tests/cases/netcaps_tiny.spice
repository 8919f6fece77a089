* tiny extracted netlist for the net capacitance reader
.subckt tiny vdd vss outp outn vctl
X0 outp vctl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
C0 outp vctl 2e-15
C1 vctl outp 0.5f
C2 outn vctl 1.5e-15
C3 outp vss 4e-15
C4 outn vss
+ 3.0e-15
C5 outn outp 1e-15
C6 vdd vdd 9e-15
.ends tiny
