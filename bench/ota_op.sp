ota operating point and open-loop gain

.include ../circuit/ota.spice

vdd vdd 0 {vdd}
ven en 0 {vdd}
vph1c ph1c 0 0
vinp inp 0 0.25
ibias ibias 0 20u

* The inductor closes the unity-gain loop at DC and the capacitor feeds the AC test
* signal, so one .ac run gives the open-loop gain at the real operating point.
xdut vdd 0 inn inp out ibias en ph1c ota
lloop out inn 1k
cfeed inn drive 1k
vdrive drive 0 dc 0 ac 1
cload out 0 1.6p

.control
set num_threads=1
op
let supply = -i(vdd)*1e6

let mg = unitvec(11)
let mg[0] = abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[1] = abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[2] = abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[3] = abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[4] = abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm5.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[5] = abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm6.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[6] = abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm7.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[7] = abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm8.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[8] = abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xdut.xm9.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let mg[9] = abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let mg[10] = abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let headroom = 1000*vecmin(mg)
set headroom_text = "$&headroom"
set supply_text = "$&supply"

ac dec 40 1 10G
let gain = db(-v(out)/v(inn))
meas ac a0 find gain at=1
meas ac fu when gain=0
let gbw = fu/1e6

echo "a0_db = $&a0"
echo "gbw_mhz = $&gbw"
echo "headroom_mv = $headroom_text"
echo "supply_ua = $supply_text"
.endc

.end
