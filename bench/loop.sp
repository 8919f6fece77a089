gs_stage loop gains in phase 2: differential and common-mode tian probes
.include ../circuit/gs_stage.sp
.include phase2.inc

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=9

alter @vxp[acmag]=1
alter @vxn[acmag]=1
alter @vxn[acphase]=180
ac dec 20 10 1g
wrdata loop_dm1.dat v(outp) v(outn) i(vxp) i(vxn)

alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @ixp[acmag]=1
alter @ixn[acmag]=1
alter @ixn[acphase]=180
ac dec 20 10 1g
wrdata loop_dm2.dat v(outp) v(outn) i(vxp) i(vxn)

alter @ixp[acmag]=0
alter @ixn[acmag]=0
alter @vxp[acmag]=1
alter @vxn[acmag]=1
alter @vxn[acphase]=0
ac dec 20 10 1g
wrdata loop_cm1.dat v(outp) v(outn) i(vxp) i(vxn)

alter @vxp[acmag]=0
alter @vxn[acmag]=0
alter @ixp[acmag]=1
alter @ixn[acmag]=1
alter @ixn[acphase]=0
ac dec 20 10 1g
wrdata loop_cm2.dat v(outp) v(outn) i(vxp) i(vxn)
.endc
.end
