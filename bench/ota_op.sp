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
xdut vdd_dut 0 inn inp out ibias en ph1c vdd_dut ota
lloop out inn 1G
cfeed inn drive 1k
vdrive drive 0 dc 0 ac 1
cload out 0 1.6p

xtwin vdd 0 out_twin inp out_twin ibias_twin en ph1c vdd ota
cload_twin out_twin 0 1.6p

.control
set num_threads=1
op
let supply = -i(vdut)*1e6

* Margin above saturation of every device in the stack and of the bias branches'
* sources and replica. The native diode XMRN is left out, since a depletion device
* with its gate on its drain always sits below its own saturation voltage.
let worst = 10
let checked = 0
foreach device xmt.msky130_fd_pr__pfet_01v8_lvt xm1.msky130_fd_pr__pfet_01v8_lvt xm2.msky130_fd_pr__pfet_01v8_lvt
+ xm3.msky130_fd_pr__pfet_01v8_lvt xm4.msky130_fd_pr__pfet_01v8_lvt xm10.msky130_fd_pr__pfet_01v8_lvt
+ xmrs.msky130_fd_pr__pfet_01v8_lvt xmrp.msky130_fd_pr__pfet_01v8_lvt xmns.msky130_fd_pr__pfet_01v8_lvt
+ xm5.msky130_fd_pr__nfet_01v8_lvt xm6.msky130_fd_pr__nfet_01v8_lvt xm7.msky130_fd_pr__nfet_01v8_lvt
+ xm8.msky130_fd_pr__nfet_01v8_lvt xm9.msky130_fd_pr__nfet_01v8_lvt
+ xmpb.msky130_fd_pr__pfet_01v8_lvt xmqs.msky130_fd_pr__pfet_01v8_lvt
+ xmqk.msky130_fd_pr__nfet_01v8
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
let pb2 = v(xdut.pb2)
let tail_ratio = @m.xdut.xmt.msky130_fd_pr__pfet_01v8_lvt[id] / @m.xdut.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]
let pull_up_ua = 1e6 * @m.xdut.xm10.msky130_fd_pr__pfet_01v8_lvt[id]
let ibias_ua = 1e6 * (@m.xbias.xmo1a.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xmo1b.msky130_fd_pr__nfet_01v8[id])
echo nodes: o1 $&o1 x $&x vgc $&vgc vbn $&vbn pb2 $&pb2 V, ibias $&ibias_ua uA, tail ratio $&tail_ratio, pull-up $&pull_up_ua uA
set headroom_text = "$&headroom"
set checked_text = "$&checked"
set supply_text = "$&supply"

* reset time constant from the pair's gm and the compensation at this corner's capacitance
let pair_gm = @m.xdut.xm1.msky130_fd_pr__pfet_01v8_lvt[gm]
let reset_cap = @c.xdut.xcc.c1[capacitance] + @c.xdut.xcr.c1[capacitance]
let pair_gm_ms = pair_gm * 1e3
let reset_cap_pf = reset_cap * 1e12
let reset_tau_ns = reset_cap / pair_gm * 1e9
echo reset capacitance $&reset_cap_pf pF
set gm_text = "$&pair_gm_ms"
set tau_text = "$&reset_tau_ns"

ac dec 40 1 10G
let gain = db(-v(out)/v(inn))
meas ac a0 find gain at=1
meas ac fu when gain=0
let gbw = fu/1e6

if $checked_text < 17
  echo Error: only $&checked of 17 devices measured, no headroom given
else
  echo headroom_mv = $headroom_text
end
echo a0_db = $&a0
echo gbw_mhz = $&gbw
echo supply_ua = $supply_text
echo pair_gm_ms = $gm_text
echo reset_tau_ns = $tau_text
.endc

.end
