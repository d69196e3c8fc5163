* tm_ped
.subckt tm_ped VDD VSS nb pb vcm vhi t31 SENSE_P SENSE_N DRIVE_P DRIVE_N RSTN TSTROBE vsum sq_s XORQ DRVQ
XRHOLD vcm vsum VSS rsil w=1u l=5u $ placeholder, ties vsum to vcm until the detector is drawn
.ends tm_ped
