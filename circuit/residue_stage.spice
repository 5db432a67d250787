* Pseudo-differential 1.5-bit residue stage, the macro
.subckt residue_stage vdd vss vref vinp vinn voutp voutn clk en ready dhi dlo ph2 next_ph2

* clock stopped in power-down
XGATE clk en vss vss vdd vdd clk_gated sky130_fd_sc_hd__dlclkp_1

XSEQ clk_gated en bias_en amp_en ready vdd vss sequencer
XBIAS vdd vss bias_en ibias1 ibias2 bias
XLAD vref vss bias_en tap_hi tap_lo vx ladder

* comparators at +125 mV and -125 mV
XCHI vdd vss vinp vinn tap_hi tap_lo cclk amp_en dhi_raw dhi_bar done_hi strongarm
XCLO vdd vss vinp vinn tap_lo tap_hi cclk amp_en dlo_bar dlo_raw done_lo strongarm

XPH clk_gated amp_en done_hi done_lo dhi_raw dlo_raw next_ph2 ph1 ph1c ph1d ph2 cclk pos neg gte lte dhi dlo vdd vss phases

* amplifier outputs close the loop onto the feedback plates here
XCORE vinp vinn voutp voutn voutp voutn vgp vgn vref vx ibias1 ibias2 amp_en ready ph1 ph1c ph1d ph2 pos neg gte lte vdd vss core

* wire loads, estimated
CWCLK cclk vss 20f
CWPH1 ph1 vss 30f
CWPH2 ph2 vss 30f

.ends residue_stage
