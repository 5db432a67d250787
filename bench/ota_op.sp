Residue amplifier operating point, headroom and open-loop gain with its inputs at vx
.include ../circuit/bias.spice
.include ../circuit/ota.spice

.param vx_level=0.375

* Each amplifier has its own supply source, so supply_ua is one amplifier's current.
* The second bias output feeds a twin amplifier as in the core.
vdd vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
ven en 0 {vdd}
vph1c ph1c 0 0
vinp inp 0 {vx_level}
xbias vdd 0 en ibias ibias_twin bias

* The inductor closes the unity-gain loop at DC and the capacitor feeds the AC test
* signal, so one .ac run gives the open-loop gain at the real operating point.
xdut vdd_dut 0 inn inp out ibias en ph1c ota
lloop out inn 1G
cfeed inn drive 1k
vdrive drive 0 dc 0 ac 1
cload out 0 1.6p

xtwin vdd 0 out_twin inp out_twin ibias_twin en ph1c ota
cload_twin out_twin 0 1.6p

.control
set num_threads=1
op
let supply = -i(vdut)*1e6

* margin above saturation of every device in the stack
let worst = 10
let checked = 0
foreach device xmt.msky130_fd_pr__pfet_01v8_lvt xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt
+ xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8_lvt xm10.msky130_fd_pr__pfet_01v8_lvt
+ xm5.msky130_fd_pr__nfet_01v8_lvt xm6.msky130_fd_pr__nfet_01v8_lvt xm7.msky130_fd_pr__nfet_01v8_lvt
+ xm8.msky130_fd_pr__nfet_01v8_lvt xm9.msky130_fd_pr__nfet_01v8_lvt
  set path = "@m.xdut.$device"
  let margin = abs({$path}[vds]) - abs({$path}[vdsat])
  let margin_mv = 1000 * margin
  echo margin $device $&margin_mv mV
  if margin < worst
    let worst = margin
  end
  let checked = checked + 1
end
let headroom = 1000 * worst
let o1 = v(xdut.o1)
let x = v(xdut.x)
let vgc = v(xdut.vgc)
let vbn = v(xdut.vbn)
let ibias_ua = 1e6 * @m.xbias.xmo1a.msky130_fd_pr__nfet_01v8_lvt[id] * 2
echo nodes: o1 $&o1 x $&x vgc $&vgc vbn $&vbn V, ibias $&ibias_ua uA
set headroom_text = "$&headroom"
set checked_text = "$&checked"
set supply_text = "$&supply"

ac dec 40 1 10G
let gain = db(-v(out)/v(inn))
meas ac a0 find gain at=1
meas ac fu when gain=0
let gbw = fu/1e6

if $checked_text < 11
  echo Error: only $&checked of 11 devices measured, no headroom given
else
  echo headroom_mv = $headroom_text
end
echo a0_db = $&a0
echo gbw_mhz = $&gbw
echo supply_ua = $supply_text
.endc

.end
