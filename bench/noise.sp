gs_stage noise in phase 2, an estimate from .noise to which the post adds kt/c
.include ../circuit/gs_stage.sp
.include phase2.inc

* ota input capacitance: a second ota with its outputs held, driven by a differential current
xotacin vdd 0 cinp cinn cinop cinon vctl0 vctl0 vbp vbpc vbn vbnc gs_ota
vcinop cinop hold_out 0
vcinon cinon hold_out 0
lcinp cinp vcmi 1t
lcinn cinn vcmi 1t
icinp 0 cinp dc 0 ac 1
icinn 0 cinn dc 0 ac 1 180

* the post reads the setting of the run
.csparam setting_gain={gain}
.csparam setting_iref={iref}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9

ac dec 1 10k 100k
wrdata cin.dat v(cinp)

* the input source needs an ac value for noise to run, though only the output spectrum is used
alter @vinp[acmag]=1
noise v(outp,outn) vinp dec 20 10 1g
setplot noise1
wrdata noise.dat onoise_spectrum
echo gain $&setting_gain iref $&setting_iref > setting.txt
.endc
.end
