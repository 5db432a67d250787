* Threshold and VX ladder from vref, 40 units of 1.25 kohm
.subckt ladder vref vss en tap_hi tap_lo vx

* vref to tap_hi, 3 units
* W = 1.41 and L = 4.22 give 1.25 kohm at tt with the heads, and 0.8% sigma a unit
XR01 vref r01 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR02 r01 r02 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR03 r02 tap_hi vss sky130_fd_pr__res_high_po W=1.41 L=4.22

* tap_hi to vx, 7 units
XR04 tap_hi r04 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR05 r04 r05 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR06 r05 r06 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR07 r06 r07 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR08 r07 r08 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR09 r08 r09 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR10 r09 vx vss sky130_fd_pr__res_high_po W=1.41 L=4.22

* vx to tap_lo, 3 units
XR11 vx r11 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR12 r11 r12 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR13 r12 tap_lo vss sky130_fd_pr__res_high_po W=1.41 L=4.22

* tap_lo to the foot switch, 26 units and one short unit
XR14 tap_lo r14 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR15 r14 r15 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR16 r15 r16 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR17 r16 r17 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR18 r17 r18 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR19 r18 r19 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR20 r19 r20 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR21 r20 r21 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR22 r21 r22 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR23 r22 r23 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR24 r23 r24 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR25 r24 r25 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR26 r25 r26 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR27 r26 r27 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR28 r27 r28 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR29 r28 r29 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR30 r29 r30 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR31 r30 r31 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR32 r31 r32 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR33 r32 r33 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR34 r33 r34 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR35 r34 r35 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR36 r35 r36 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR37 r36 r37 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR38 r37 r38 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
XR39 r38 r39 vss sky130_fd_pr__res_high_po W=1.41 L=4.22
* shortened by the foot switch's on-resistance
XR40 r39 foot vss sky130_fd_pr__res_high_po W=1.41 L=3.63

* foot switch, 110 to 160 ohm over the corners
XMF foot en vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* decoupling
XCH tap_hi vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCL tap_lo vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCX1 vx vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30
XCX2 vx vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30

.ends ladder
