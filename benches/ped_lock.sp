* tm_ped lock bench: XORQ level at a 90 degree lag and 200 mV sense
.param vdd=1.2
.param lag=90
.param vsense=0.2
.param fsense=1.25meg

* supply, bias mirrors and ladder taps
VDD vdd 0 {vdd}
VDDP vdd vddp 0
IB vdd nb 10u
XNB nb nb 0 0 sg13_lv_nmos w=2u l=1u ng=1
IPB pb 0 10u
XPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
VCM vcm 0 {vdd/2}
VHI vhi 0 {0.675*vdd}
VT31 t31 0 {0.5875*vdd}
VMIDS vmid_s 0 {vdd/2}
RMID vmid_s vmid 10
VRST rstn 0 {vdd}
VSTB tstrobe 0 0

* sense lags the drive edge midpoint by lag degrees
VSP sense_s vmid sin(0 {vsense} {fsense} 0 0 {-2.25-lag})
RSP sense_s sense_p 200
RSN vmid sense_n 200
VDP drive_s vmid pulse(-0.227 0.227 0 10n 10n 390n 800n)
RDP drive_s drive_p 200
RDN vmid drive_n 200

* detector and the loads of its outputs
X1 vddp 0 nb pb vcm vhi t31 sense_p sense_n drive_p drive_n rstn tstrobe vsum sq_s xorq drvq tm_ped
XCTH vsum 0 cap_cmim w=36.5u l=36.5u
CSQ sq_s 0 30f
CXQ xorq 0 20f
CDQ drvq 0 20f

.csparam vsup={vdd}
.control
echo "ped_lock: lag 90 degrees, 200 mV"
save xorq vddp#branch
tran 0.5n 3.2u 0 2n
meas tran xorq_avg avg v(xorq) from=1.6u to=3.2u
meas tran idd avg i(vddp) from=1.6u to=3.2u
let xorq_offset_deg = (xorq_avg/vsup - 0.5)*180
let idd_ua = idd*1e6
print xorq_offset_deg idd_ua
rusage all
.endc
.end
