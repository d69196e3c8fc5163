* tm_vga
.subckt tm_vga VDD VSS nb pb vcm SENSE_P SENSE_N vctrl agc_p agc_n
XRP agc_p vcm VSS rsil w=1u l=10u $ placeholder tie to vcm
XRN agc_n vcm VSS rsil w=1u l=10u $ placeholder tie to vcm
.ends tm_vga
