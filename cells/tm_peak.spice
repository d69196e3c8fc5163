* tm_peak
.subckt tm_peak VDD VSS nb pb vcm agc_p sq_s vrefa pk pkref phw phr
XRP pk vcm VSS rsil w=1u l=10u $ placeholder tie
XRR pkref vcm VSS rsil w=1u l=10u $ placeholder tie
XRW phw VSS VSS rsil w=1u l=10u $ placeholder tie
XRS phr VSS VSS rsil w=1u l=10u $ placeholder tie
.ends tm_peak
