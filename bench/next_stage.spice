* Next stage's input network, the load of every whole-stage bench
.subckt next_stage vdd vss vref clk inp inn ph1 ph2 dhi dlo

* Its feedback plates sit at its vx, where its amplifiers would hold them in reset, and its
* virtual grounds float once its reset switches open, so it samples on ph1 falling.
XCK clk vss vss vdd vdd clk_bar sky130_fd_sc_hd__inv_2
XLAD vref vss vdd tap_hi tap_lo vx ladder
XNET inp inn vgp vgn vx vx vref vss ph1 ph1d ph2 pos neg gte lte sc_network
XCHI vdd vss inp inn tap_hi tap_lo cclk vdd dhi_raw dhi_bar done_hi strongarm
XCLO vdd vss inp inn tap_lo tap_hi cclk vdd dlo_bar dlo_raw done_lo strongarm

* phase logic
* This is the phases block, gate for gate, without its two timeout chains, whose 13 delay
* cells cost the residue bench about a fifth of its run time. The stage after it answers two
* delay cells after its clock rises, about as fast as a comparator.
XCIN clk_bar vdd vss vss vdd vdd clk_on sky130_fd_sc_hd__and2_1
XP1A clk_on ph2_bar vss vss vdd vdd ph1_wait sky130_fd_sc_hd__nand2_1
XP1B ph1_wait vdd vss vss vdd vdd ph1_core sky130_fd_sc_hd__nand2_1
XP1D ph1 vss vss vdd vdd ph1_late sky130_fd_sc_hd__clkdlybuf4s50_1
XP1O ph1_core ph1_late vss vss vdd vdd ph1d_core sky130_fd_sc_hd__or2_1
XB1 ph1_core vss vss vdd vdd ph1 sky130_fd_sc_hd__buf_4
XB1D ph1d_core vss vss vdd vdd ph1d sky130_fd_sc_hd__buf_4
XB1C ph1d_core vss vss vdd vdd ph1c sky130_fd_sc_hd__buf_2
XB2 ph2_core vss vss vdd vdd ph2 sky130_fd_sc_hd__buf_4
XCKC ph1 vss vss vdd vdd cclk sky130_fd_sc_hd__inv_4

* ph2 set when both comparators are done, reset once the stage after it has answered
XDONE done_hi done_lo vss vss vdd vdd done_both sky130_fd_sc_hd__and2_1
XSETN done_both vss vss vss vdd vdd set_wait sky130_fd_sc_hd__nor2_1
XSET clk_on ph1d_core set_wait vss vss vdd vdd ph2_set sky130_fd_sc_hd__nor3_1
XAN1 clk_on vss vss vdd vdd answer1 sky130_fd_sc_hd__clkdlybuf4s50_1
XAN2 answer1 vss vss vdd vdd answer2 sky130_fd_sc_hd__clkdlybuf4s50_1
XRST clk_on answer2 vss vss vss vdd vdd ph2_reset sky130_fd_sc_hd__a21o_1
XL1 ph2_reset ph2_bar vss vss vdd vdd ph2_core sky130_fd_sc_hd__nor2_1
XL2 ph2_set ph2_core vss vss vdd vdd ph2_bar sky130_fd_sc_hd__nor2_1

* decision held while ph2 is high, decoded as in the phases block
XLH dhi_raw ph2_core vss vss vdd vdd dhi_held sky130_fd_sc_hd__dlxtn_1
XLL dlo_raw ph2_core vss vss vdd vdd dlo_held sky130_fd_sc_hd__dlxtn_1
XNEG dhi_held dlo_held vss vss vdd vdd dlo sky130_fd_sc_hd__and2b_1
XPOS ph2_core dhi_held vss vss vdd vdd pos sky130_fd_sc_hd__and2_1
XNG ph2_core dlo vss vss vdd vdd neg sky130_fd_sc_hd__and2_1
XGTE dlo ph2_core vss vss vdd vdd gte sky130_fd_sc_hd__and2b_1
XLTE dhi_held ph2_core vss vss vdd vdd lte sky130_fd_sc_hd__and2b_1
XDHI dhi_held vss vss vdd vdd dhi sky130_fd_sc_hd__buf_1

.ends next_stage
