* Phase generator of the residue stage, kit hd cells
.subckt phases clk amp_en done_hi done_lo dhi_raw dlo_raw next_ph2 ph1 ph1c ph1d ph2 cclk pos neg gte lte dhi dlo vdd vss

* clock gated by amp_en ahead of every delay cell
XCIN clk amp_en vss vss vdd vdd clk_on sky130_fd_sc_hd__and2_1
XENN amp_en vss vss vdd vdd amp_off sky130_fd_sc_hd__inv_1
XCINV clk_on vss vss vdd vdd clk_off sky130_fd_sc_hd__inv_1

* phase-2 timeout after the clock falls, 6 delay buffers
* It runs 2.6 ns at ff_hot, 4.1 ns at tt, 6.9 ns at ss_hot and 9.1 ns at sf_cold, and a
* comparator 25 mV past its threshold is done at least 1.1 ns ahead of it at each of them.
* dlygate4sd3 is avoided, since one of its devices conducts at Vgs = 0 in the ss models
* and each cell then leaks about 0.37 uA at 1.65 V and 70 C.
XTF1 clk_off vss vss vdd vdd tf1 sky130_fd_sc_hd__clkdlybuf4s50_1
XTF2 tf1 vss vss vdd vdd tf2 sky130_fd_sc_hd__clkdlybuf4s50_1
XTF3 tf2 vss vss vdd vdd tf3 sky130_fd_sc_hd__clkdlybuf4s50_1
XTF4 tf3 vss vss vdd vdd tf4 sky130_fd_sc_hd__clkdlybuf4s50_1
XTF5 tf4 vss vss vdd vdd tf5 sky130_fd_sc_hd__clkdlybuf4s50_1
XTF6 tf5 vss vss vdd vdd timeout_fall sky130_fd_sc_hd__clkdlybuf4s50_1

* phase-2 end timeout after the clock rises, one gate longer than the next stage's own
XTR1 clk_on vss vss vdd vdd tr1 sky130_fd_sc_hd__clkdlybuf4s50_1
XTR2 tr1 vss vss vdd vdd tr2 sky130_fd_sc_hd__clkdlybuf4s50_1
XTR3 tr2 vss vss vdd vdd tr3 sky130_fd_sc_hd__clkdlybuf4s50_1
XTR4 tr3 vss vss vdd vdd tr4 sky130_fd_sc_hd__clkdlybuf4s50_1
XTR5 tr4 vss vss vdd vdd tr5 sky130_fd_sc_hd__clkdlybuf4s50_1
XTR6 tr5 vss vss vdd vdd tr6 sky130_fd_sc_hd__clkdlybuf4s50_1
XTR7 tr6 vss vss vdd vdd timeout_rise sky130_fd_sc_hd__clkdlybuf4s50_1

* ph2 set: clock low, input switches open, both comparators done or timed out
XDONE done_hi done_lo vss vss vdd vdd done_both sky130_fd_sc_hd__and2_1
XSETN done_both timeout_fall vss vss vdd vdd set_wait sky130_fd_sc_hd__nor2_1
XSET clk_on ph1d_core set_wait vss vss vdd vdd ph2_set sky130_fd_sc_hd__nor3_1

* ph2 reset: clock high and the next stage decided or timed out, or disabled
* next_ph2 keeps toggling in power-down, so it is gated by amp_en before it reaches the or2.
XNXG next_ph2 amp_en vss vss vdd vdd next_on sky130_fd_sc_hd__and2_1
XRNX next_on timeout_rise vss vss vdd vdd release sky130_fd_sc_hd__or2_1
XRST clk_on release amp_off vss vss vdd vdd ph2_reset sky130_fd_sc_hd__a21o_1

* ph2 latch
XL1 ph2_reset ph2_bar vss vss vdd vdd ph2_core sky130_fd_sc_hd__nor2_1
XL2 ph2_set ph2_core vss vss vdd vdd ph2_bar sky130_fd_sc_hd__nor2_1

* ph1 rises once ph2 has fallen and stays high while disabled
XP1A clk_on ph2_bar vss vss vdd vdd ph1_wait sky130_fd_sc_hd__nand2_1
XP1B ph1_wait amp_en vss vss vdd vdd ph1_core sky130_fd_sc_hd__nand2_1
XP1D ph1 vss vss vdd vdd ph1_late sky130_fd_sc_hd__clkdlybuf4s50_1
XP1O ph1_core ph1_late vss vss vdd vdd ph1d_core sky130_fd_sc_hd__or2_1

* switch drivers
XB1 ph1_core vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_4
XB1D ph1d_core vss vss vdd vdd ph1d sky130_fd_sc_hd__buf_4
XB1C ph1d_core vss vss vdd vdd ph1c sky130_fd_sc_hd__buf_2
XB2 ph2_core vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_4

* comparator clock taken from the ph1 gate net, so the strobe follows the reset switches opening
XCK ph1 vss vss vdd vdd cclk sky130_fd_sc_hd__inv_4

* decision held while ph2 is high
XLH dhi_raw ph2_core vss vss vdd vdd dhi_held sky130_fd_sc_hd__dlxtn_1
XLL dlo_raw ph2_core vss vss vdd vdd dlo_held sky130_fd_sc_hd__dlxtn_1

* decode, dhi and dlo both high count as d = +1
XNEG dhi_held dlo_held vss vss vdd vdd minus sky130_fd_sc_hd__and2b_1
XPOS ph2_core dhi_held vss vss vdd vdd pos sky130_fd_sc_hd__and2_1
XNG ph2_core minus vss vss vdd vdd neg sky130_fd_sc_hd__and2_1
XGTE minus ph2_core vss vss vdd vdd gte sky130_fd_sc_hd__and2b_1
XLTE dhi_held ph2_core vss vss vdd vdd lte sky130_fd_sc_hd__and2b_1

* decision outputs, low in power-down
* The comparators' latch reset leaves dlo_raw high while disabled, so minus is high there too.
XOH dhi_held amp_en vss vss vdd vdd dhi sky130_fd_sc_hd__and2_1
XOL minus amp_en vss vss vdd vdd dlo sky130_fd_sc_hd__and2_1

.ends phases
