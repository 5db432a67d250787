Bias start-up from enable and from a supply ramp, each output loaded by an amplifier
.include ../circuit/bias.spice
.include ../circuit/ota.spice

.param ten=200n tramp=1u

* enable case: supply steady, en rises at ten
VDDE vdd_e 0 {vdd}
VENE en_src 0 PWL(0 0 {ten} 0 {ten+0.3n} {vdd})
RENE en_src en_e 50
XBIASE vdd_e 0 en_e bias1_e bias2_e bias
VSENSE1E amp1_e bias1_e 0
VSENSE2E amp2_e bias2_e 0
ROTAE vdd_e ota_en_e 50
RPH1CE ph1c_e 0 50
VREFE ref_src_e 0 0.375
RREFE ref_src_e ref_e 1k
* ready low, as through the stage's wake-up
XOTA1E vdd_e 0 out1_e ref_e out1_e amp1_e ota_en_e ph1c_e 0 ota
XOTA2E vdd_e 0 out2_e ref_e out2_e amp2_e ota_en_e ph1c_e 0 ota
CLOAD1E out1_e 0 1.6p
CLOAD2E out2_e 0 1.6p

* ramp case: supply from 0 to vdd in tramp, en tied high
VDDR vdd_r 0 PWL(0 0 {tramp} {vdd})
RENR vdd_r en_r 50
XBIASR vdd_r 0 en_r bias1_r bias2_r bias
VSENSE1R amp1_r bias1_r 0
VSENSE2R amp2_r bias2_r 0
ROTAR vdd_r ota_en_r 50
RPH1CR ph1c_r 0 50
VREFR ref_src_r 0 0.375
RREFR ref_src_r ref_r 1k
XOTA1R vdd_r 0 out1_r ref_r out1_r amp1_r ota_en_r ph1c_r 0 ota
XOTA2R vdd_r 0 out2_r ref_r out2_r amp2_r ota_en_r ph1c_r 0 ota
CLOAD1R out1_r 0 1.6p
CLOAD2R out2_r 0 1.6p

.control
set num_threads=1
option reltol=1e-4
save v(en_e) v(vdd_r) i(vsense1e) i(vsense2e) i(vsense1r) i(vsense2r)
tran 0.5n 3u

* uniform 0.5 ns grid, so the last sample outside the band gives the settling time to 0.5 ns
linearize v(en_e) v(vdd_r) i(vsense1e) i(vsense2e) i(vsense1r) i(vsense2r)
let step = 0.5n
let points = length(time)
let last = points - 1
let supply = v(vdd_r)[last]
let failed = 0
let checked = 0

* stimulus instants: en at half the supply, supply at 90% of its final value
let start_e = vecmin(time + (v(en_e) lt supply / 2))
let start_r = vecmin(time + (v(vdd_r) lt 0.9 * supply))
echo stimulus: en at $&start_e s, supply at 90% at $&start_r s
if start_e > time[last] or start_r > time[last]
  echo Error: a stimulus never reached its threshold
  let failed = 1
end

* Final current is the average over the last 500 ns. An output already settled at its
* stimulus counts as 0 ns.
let first_final = points - floor(500n / step)

foreach case e r
  let settle_$case = 0
  foreach side 1 2
    unlet current final outside leave settle
    let current = i(vsense$side$case)
    let final = mean(current[first_final,last])
    let outside = abs(current - final) gt 0.01 * final
    let leave = vecmax(outside * time) + step
    let final_ua = final * 1e6
    echo output $side case $case: final $&final_ua uA, inside the 1% band from $&leave s
    if final < 5u
      echo Error: bias output $side case $case never started, final current $&final_ua uA
      let failed = 1
    end
    if leave > time[first_final]
      echo Error: bias output $side case $case has not settled before the final window
      let failed = 1
    end
    let settle = (leave - start_$case) * 1e9
    if settle > settle_$case
      let settle_$case = settle
    end
    let checked = checked + 1 + 0 * settle
  end
end

if checked < 4
  echo Error: only $&checked of 4 bias outputs measured
  let failed = 1
end

if failed
  echo Error: start-up not valid, no settling time given
else
  let settle_ns = settle_e
  if settle_r > settle_ns
    let settle_ns = settle_r
  end
  echo settle_en_ns = $&settle_e
  echo settle_ramp_ns = $&settle_r
  echo settle_ns = $&settle_ns
end
.endc

.end
