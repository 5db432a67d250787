* Next stage's input network, the load of every whole-stage bench
.subckt next_stage vdd vss vref clk inp inn ph1 ph2 dhi dlo

* Its feedback plates sit at its vx, where its amplifiers would hold them in reset, and its
* virtual grounds float once its reset switches open, so it samples on ph1 falling.
XCK clk vss vss vdd vdd clk_bar sky130_fd_sc_hd__inv_2
XLAD vref vss vdd tap_hi tap_lo vx ladder
XNET inp inn vgp vgn vx vx vref vss ph1 ph1d ph2 pos neg gte lte sc_network

* comparators and phases, with the stage after it never answering
XCHI vdd vss inp inn tap_hi tap_lo cclk vdd dhi_raw dhi_bar done_hi strongarm
XCLO vdd vss inp inn tap_lo tap_hi cclk vdd dlo_bar dlo_raw done_lo strongarm
XPH clk_bar vdd done_hi done_lo dhi_raw dlo_raw vss ph1 ph1c ph1d ph2 cclk pos neg gte lte dhi dlo vdd vss phases

.ends next_stage
