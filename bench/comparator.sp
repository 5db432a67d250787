Comparator thresholds of both StrongARMs on one ladder
.include ../circuit/ladder.spice
.include ../circuit/strongarm.spice

* differential input in volts, moved by the search
.param x=0
.option noinit

* supplies and reference
Vdd vdd 0 {vdd}
Vref vref_src 0 0.5
Rref vref_src vref 2

* ladder, enabled
XLAD vref 0 vdd tap_hi tap_lo vx ladder

* input through the source resistance
Vsp sp 0 {0.4 + x/2}
Vsn sn 0 {0.4 - x/2}
Rsp sp vinp 200
Rsn sn vinn 200

* 10 MHz clock through a kit inverter, evaluation from 50 to 100 ns and 150 to 200 ns
Vck ckin 0 PULSE({vdd} 0 50n 0.2n 0.2n 49.8n 100n)
XCK ckin 0 0 vdd vdd cclk sky130_fd_sc_hd__inv_2

* comparators as in the stage
XCHI vdd 0 vinp vinn tap_hi tap_lo cclk vdd dhi dhi_bar done_hi strongarm
XCLO vdd 0 vinp vinn tap_lo tap_hi cclk vdd dlo_bar dlo done_lo strongarm

* next-stage gate loads
XLD1 dhi 0 0 vdd vdd ld1 sky130_fd_sc_hd__inv_1
XLD2 dhi_bar 0 0 vdd vdd ld2 sky130_fd_sc_hd__inv_1
XLD3 done_hi 0 0 vdd vdd ld3 sky130_fd_sc_hd__inv_1
XLD4 dlo 0 0 vdd vdd ld4 sky130_fd_sc_hd__inv_1
XLD5 dlo_bar 0 0 vdd vdd ld5 sky130_fd_sc_hd__inv_1
XLD6 done_lo 0 0 vdd vdd ld6 sky130_fd_sc_hd__inv_1

.control
set num_threads=1
set numdgt=10
save dhi dhi_bar dlo dlo_bar tap_hi

* bisection brackets in volts, 10 steps each leave 0.25 mV
let high_lower = 0
let high_upper = 0.25
let low_lower = -0.25
let low_upper = 0
let step = 0
let draw = 0
let failed = 0

repeat 20
  if step < 10
    let middle = (high_lower + high_upper) / 2
  else
    let middle = (low_lower + low_upper) / 2
  end
  alterparam x = $&middle
  reset
  tran 0.1n 195n

  * The ladder's operating point depends on the resistor and foot switch draws, so a change across resets means a new mismatch sample.
  let tap_start = v(tap_hi)[0]
  echo mismatch check, tap_hi at the operating point $&tap_start V
  if step eq 0
    let draw = tap_start
  end
  if abs(tap_start - draw) > 1e-6
    echo Error: the mismatch draw changed across reset, tap_hi moved from $&draw to $&tap_start V
    let failed = 1
  end

  * decision 45 ns into the second evaluation
  let last = length(v(dhi)) - 1
  if step < 10
    let decided_p = v(dhi)[last]
    let decided_n = v(dhi_bar)[last]
  else
    let decided_p = v(dlo_bar)[last]
    let decided_n = v(dlo)[last]
  end
  if abs(decided_p - decided_n) < 0.5
    echo Error: no clean decision at x = $&middle V
    let failed = 1
  end

  if step < 10
    if decided_p > decided_n
      let high_upper = middle
    else
      let high_lower = middle
    end
  else
    if decided_p > decided_n
      let low_upper = middle
    else
      let low_lower = middle
    end
  end
  let step = step + 1
end

let threshold_high = 500 * (high_lower + high_upper)
let threshold_low = 500 * (low_lower + low_upper)
let error_high = abs(threshold_high - 125)
let error_low = abs(threshold_low + 125)
let threshold_error = error_high
if error_low > error_high
  let threshold_error = error_low
end
echo threshold_high_mv = $&threshold_high
echo threshold_low_mv = $&threshold_low
if failed
  echo Error: threshold search not valid, no threshold error given
else
  echo threshold_error_mv = $&threshold_error
end
.endc

.end
