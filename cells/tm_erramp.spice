* tm_erramp
.subckt tm_erramp VDD VSS nb pb vcm pk pkref phw phr vctrl
XRC vctrl VDD VSS rsil w=1u l=10u $ placeholder tie
.ends tm_erramp
