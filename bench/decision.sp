Phase-2 start with the input 0.1 mV either side of each comparator's own threshold
.include ../circuit/phases.spice
.include ../circuit/strongarm.spice
.include ../circuit/ladder.spice

.param x=0.1251

* supplies and reference
VDD vdd 0 {vdd}
VREF vref_src 0 0.5
RREF vref_src vref 2
VMID vmid 0 {vdd/2}

* clock and enable through their source resistance
* The stage sits at its operating point until the clock first falls, so that fall comes
* at 5 ns rather than 50 ns.
VCLK clk_src 0 PULSE({vdd} 0 5n 0.3n 0.3n 49.7n 100n)
RCLK clk_src clk 50
VEN en_src 0 {vdd}
REN en_src en 50

* input through the source resistance
VIP inp_src 0 {0.4 + x/2}
VIN inn_src 0 {0.4 - x/2}
RIP inp_src vinp 100
RIN inn_src vinn 100

* comparators and phases as in the stage, next stage never answering
XLAD vref 0 en tap_hi tap_lo vx ladder
XCHI vdd 0 vinp vinn tap_hi tap_lo cclk en dhi_raw dhi_bar done_hi strongarm
XCLO vdd 0 vinp vinn tap_lo tap_hi cclk en dlo_bar dlo_raw done_lo strongarm
XPH clk en done_hi done_lo dhi_raw dlo_raw 0 ph1 ph1c ph1d ph2 cclk pos neg gte lte dhi dlo vdd 0 phases

* switch gate loads of the core
CPH1 ph1 0 250f
CPH1D ph1d 0 200f
CPH1C ph1c 0 100f
CPH2 ph2 0 150f
CPOS pos 0 30f
CNEG neg 0 30f
CGTE gte 0 30f
CLTE lte 0 30f

* this deck runs no .noise, so it can use KLU
.option klu

.save v(clk) v(ph2) v(pos) v(neg) v(gte) v(lte) v(vmid) v(xph.timeout_fall) v(dhi_raw) v(dhi_bar) v(dlo_raw) v(dlo_bar)

.control
* Vectors made after a tran belong to its plot and are lost at the next one, so every
* vector that outlives a run is made here first.
let worst_delay = 0
let worst_timeout = 0
let failed = 0
let side = 0
let lower = 0
let upper = 0
let middle = 0
let high = 0
let low = 0
let last = 0
let threshold_high = 0
let threshold_low = 0
let threshold_high_mv = 0
let threshold_low_mv = 0
let index = 0
let value = 0
let inputs = vector(4)
let input_p = 0
let input_n = 0

* threshold search
* Each comparator's threshold is bisected on the same second evaluation (clock falling at
* 105 ns) that the timing runs below use, 13 steps each, which leaves a bracket of 31 uV.
* The input sources are changed with alter, because alterparam needs a reset, and every
* reset parses the kit's models again.
repeat 2
  if side eq 0
    let lower = 0
    let upper = 0.25
  else
    let lower = -0.25
    let upper = 0
  end
  repeat 13
    let middle = (lower + upper) / 2
    let input_p = 0.4 + middle / 2
    let input_n = 0.4 - middle / 2
    alter vip = $&input_p
    alter vin = $&input_n
    * The decision is read 20 ns after the clock falls, over twice the longest decision
    * time seen (9 ns at sf_cold). TSTEP stays at 0.1 ns, because a largest step of 1 ns
    * moved the thresholds by up to 0.3 mV, and the timing runs must sit 0.1 mV either
    * side of them.
    tran 0.1n 125n
    let last = length(v(dhi_raw)) - 1
    if side eq 0
      let high = v(dhi_raw)[last]
      let low = v(dhi_bar)[last]
    else
      let high = v(dlo_bar)[last]
      let low = v(dlo_raw)[last]
    end
    if abs(high - low) < v(vmid)[last]
      echo Error: no clean decision in the threshold search at x = $&middle V
      let failed = 1
    end
    if high > low
      let upper = middle
    else
      let lower = middle
    end
  end
  if upper eq 0.25 | lower eq 0 | upper eq 0 | lower eq -0.25
    echo Error: a threshold lies outside its search range
    let failed = 1
  end
  if side eq 0
    let threshold_high = (lower + upper) / 2
  else
    let threshold_low = (lower + upper) / 2
  end
  let side = side + 1
end
let threshold_high_mv = threshold_high * 1e3
let threshold_low_mv = threshold_low * 1e3
print threshold_high_mv threshold_low_mv

* timing runs 0.1 mV either side of each threshold
let inputs[0] = threshold_high + 1e-4
let inputs[1] = threshold_high - 1e-4
let inputs[2] = threshold_low + 1e-4
let inputs[3] = threshold_low - 1e-4

repeat 4
  let value = inputs[index]
  let input_p = 0.4 + value / 2
  let input_n = 0.4 - value / 2
  alter vip = $&input_p
  alter vin = $&input_n
  * Against the deck of commit 0bdad42 (first fall at 50 ns, search runs to 196 ns, reset
  * before every run), both thresholds and timeout_ns came out the same at tt, sf_cold and
  * ss_hot, and ph2_delay_ns moved by at most 7 ps (runs side by side, uncommitted on top
  * of 0bdad42, schematic).
  tran 0.1n 155n
  meas tran clock_fall when v(clk)=v(vmid) fall=2
  meas tran ph2_rise when v(ph2)=v(vmid) rise=1 td=105n
  meas tran timeout_rise when v(xph.timeout_fall)=v(vmid) rise=1 td=105n

  * From 1 ns after ph2 rises every bottom plate sees exactly one level: pos and neg never both high,
  * and gte or lte always high.
  let middle = v(vmid)[0]
  let pos_and_neg = v(pos) * v(neg) / (2 * middle)
  let gte_or_lte = (v(gte) + v(lte)) / 2
  let settled = ph2_rise + 1n
  meas tran both_levels max pos_and_neg from=$&settled to=150n
  meas tran no_level min gte_or_lte from=$&settled to=150n
  if both_levels > middle/2 | no_level < middle/2
    echo Error: decision lines hold a bottom plate at two levels or none at x = $&value V
    let failed = 1
  end

  let delay = (ph2_rise - clock_fall) * 1e9
  let timeout = (timeout_rise - clock_fall) * 1e9
  echo x = $&value V, ph2 after $&delay ns, timeout after $&timeout ns
  if delay > worst_delay
    let worst_delay = delay
  end
  if timeout > worst_timeout
    let worst_timeout = timeout
  end
  let index = index + 1
end

if failed
  echo Error: decision check failed, no figures given
else
  echo ph2_delay_ns = $&worst_delay
  echo timeout_ns = $&worst_timeout
end
.endc

.end
