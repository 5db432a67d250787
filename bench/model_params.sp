Model bench of the residue stage: amplifier and comparator copies for the model's parameters
* model/bench.py loads this circuit from the model deck's control section

.param vref_level=0.5 rsource=100 cm=0.4

VDD vdd 0 {vdd}
VREF vref_src 0 {vref_level}
RREF vref_src vref 2
VMID vmid 0 {vdd/2}

* ---------------------------------------------------------------------------------------
* Amplifier copy for loop gain and settling
* ---------------------------------------------------------------------------------------

* A second core with its own bias, ladder and next-stage load, as in the loop bench, held in
* the amplification phase with d = 0. In the transient it steps to d = +1 at tstep, so its
* differential output falls by VREF, which gives the slew rate and the settling time constant.
.param tstep=20n vout_shift=0.025
VON on_src 0 {vdd}
VCMC cmc_src 0 {cm}
VAMP amp_level 0 {vdd}
VRST rst_level 0 0
VLTEC lte_src 0 PWL(0 {vdd} {tstep} {vdd} {tstep+0.3n} 0)
VPOSC pos_src 0 PWL(0 0 {tstep+0.5n} 0 {tstep+0.8n} {vdd})
RREFC vref_src vref_c 2
RENC on_src en_c 50
RPH1C rst_level ph1_c 50
RPH1CC rst_level ph1c_c 50
RPH1DC rst_level ph1d_c 50
RPH2C amp_level ph2_c 50
RPOSC pos_src pos_c 50
RNEGC rst_level neg_c 50
RGTEC amp_level gte_c 50
RLTEC lte_src lte_c 50
RINPC cmc_src vinp_c {rsource}
RINNC cmc_src vinn_c {rsource}
XBIASC vdd 0 en_c ibias1_c ibias2_c bias
XLADC vref_c 0 en_c tap_hi_c tap_lo_c vx_c ladder
XCOREC vinp_c vinn_c voutp_c voutn_c fbp_c fbn_c vgp_c vgn_c vref_c vx_c ibias1_c ibias2_c en_c vdd
+ ph1_c ph1c_c ph1d_c ph2_c pos_c neg_c gte_c lte_c vdd 0 core

* vg DC path in the amplification phase
* The switches' leakage needs it at the operating point. Against the 2 pF on each vg its pole
* lies near 80 Hz, so the loop gain is read at 1 kHz, where the resistor changes its size by
* 0.3% and the amplifier's dominant pole (near 20 kHz) by less.
VSHIFTPC fbp_c dcp_c {vout_shift}
VSHIFTNC fbn_c dcn_c {vout_shift}
RDCPC dcp_c vgp_c 1G
RDCNC dcn_c vgn_c 1G

* next stage of the copy, sampling while it amplifies
RLPH1C amp_level lph1_c 50
RLPH1DC amp_level lph1d_c 50
RLPH2C rst_level lph2_c 50
RLGTEC rst_level lgte_c 50
RLLTEC rst_level llte_c 50
RLCKC rst_level lcclk_c 50
XLLADC vref_c 0 on_src load_hi_c load_lo_c load_vx_c ladder
XLNETC voutp_c voutn_c load_vx_c load_vx_c load_vx_c load_vx_c vref_c 0 lph1_c lph1d_c lph2_c
+ 0 0 lgte_c llte_c sc_network
XLCHIC vdd 0 voutp_c voutn_c load_hi_c load_lo_c lcclk_c vdd lhp_c lhn_c lhd_c strongarm
XLCLOC vdd 0 voutp_c voutn_c load_lo_c load_hi_c lcclk_c vdd llp_c lln_c lld_c strongarm

* loop breaks between vout and fb, for voltage and current injection
VPRBPC voutp_c fbp_c dc 0 ac 0
VPRBNC voutn_c fbn_c dc 0 ac 0
IINJPC 0 fbp_c dc 0 ac 0
IINJNC 0 fbn_c dc 0 ac 0

* ---------------------------------------------------------------------------------------
* Comparator copies for the thresholds
* ---------------------------------------------------------------------------------------

* Both comparators with their own ladder, clocked every 40 ns from 200 ns. Each sees a slow
* ramp from 60 mV below to 60 mV above its nominal threshold, about 5 mV a decision.
.param ramp_start=200n ramp_stop=1.2u
VCKT ckt_in 0 PULSE({vdd} 0 {ramp_start} 0.2n 0.2n 19.8n 40n)
XCKT ckt_in 0 0 vdd vdd cclk_t sky130_fd_sc_hd__inv_2
XLADT vref 0 vdd tap_hi_t tap_lo_t vx_t ladder
VXHT xhi_src 0 PWL(0 {vref_level/4-0.06} {ramp_start} {vref_level/4-0.06} {ramp_stop} {vref_level/4+0.06})
VXLT xlo_src 0 PWL(0 {-vref_level/4-0.06} {ramp_start} {-vref_level/4-0.06} {ramp_stop} {-vref_level/4+0.06})
EHP hip_src 0 VOL={cm + v(xhi_src)/2}
EHN hin_src 0 VOL={cm - v(xhi_src)/2}
ELP lop_src 0 VOL={cm + v(xlo_src)/2}
ELN lon_src 0 VOL={cm - v(xlo_src)/2}
RHP hip_src hip_t 200
RHN hin_src hin_t 200
RLP lop_src lop_t 200
RLN lon_src lon_t 200
XCHIT vdd 0 hip_t hin_t tap_hi_t tap_lo_t cclk_t vdd dhi_t dhi_bar_t done_hi_t strongarm
XCLOT vdd 0 lop_t lon_t tap_lo_t tap_hi_t cclk_t vdd dlo_bar_t dlo_t done_lo_t strongarm
XLDT1 dhi_t 0 0 vdd vdd ldt1 sky130_fd_sc_hd__inv_1
XLDT2 dhi_bar_t 0 0 vdd vdd ldt2 sky130_fd_sc_hd__inv_1
XLDT3 dlo_t 0 0 vdd vdd ldt3 sky130_fd_sc_hd__inv_1
XLDT4 dlo_bar_t 0 0 vdd vdd ldt4 sky130_fd_sc_hd__inv_1

* ---------------------------------------------------------------------------------------
* Capacitor draws for the model's later pipeline stages
* ---------------------------------------------------------------------------------------

* Seven sets of 16 units as drawn in the core, each set one model stage's array, so that
* every stage of the model pipeline has its own mismatch draw.
.subckt spare_array a
XU1 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU2 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU3 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU4 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU5 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU6 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU7 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU8 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU9 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU10 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU11 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU12 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU13 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU14 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU15 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
XU16 a 0 sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03
.ends spare_array
VSPARE spare 0 0
XSPARE2 spare spare_array
XSPARE3 spare spare_array
XSPARE4 spare spare_array
XSPARE5 spare spare_array
XSPARE6 spare spare_array
XSPARE7 spare spare_array
XSPARE8 spare spare_array


.end
