v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {ipin.sym} -400 -520 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -480 0 0 {name=p_vref lab=vref}
T {PTAT copies} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MP1_1 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l_MP1_1_D lab=emit}
C {lab_pin.sym} -20 -400 0 0 {name=l_MP1_1_G lab=vbp}
C {lab_pin.sym} 20 -430 0 0 {name=l_MP1_1_S lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l_MP1_1_B lab=vdd}
T {I1, 2 units} 40 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -400 0 0 {name=MP1_2 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 140 -370 0 0 {name=l_MP1_2_D lab=emit}
C {lab_pin.sym} 100 -400 0 0 {name=l_MP1_2_G lab=vbp}
C {lab_pin.sym} 140 -430 0 0 {name=l_MP1_2_S lab=vdd}
C {lab_pin.sym} 140 -400 0 0 {name=l_MP1_2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 360 -400 0 0 {name=MP2_1 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 380 -370 0 0 {name=l_MP2_1_D lab=vref}
C {lab_pin.sym} 340 -400 0 0 {name=l_MP2_1_G lab=vbp}
C {lab_pin.sym} 380 -430 0 0 {name=l_MP2_1_S lab=vdd}
C {lab_pin.sym} 380 -400 0 0 {name=l_MP2_1_B lab=vdd}
T {I2, 5 units} 400 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -400 0 0 {name=MP2_2 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 500 -370 0 0 {name=l_MP2_2_D lab=vref}
C {lab_pin.sym} 460 -400 0 0 {name=l_MP2_2_G lab=vbp}
C {lab_pin.sym} 500 -430 0 0 {name=l_MP2_2_S lab=vdd}
C {lab_pin.sym} 500 -400 0 0 {name=l_MP2_2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -400 0 0 {name=MP2_3 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 0 {name=l_MP2_3_D lab=vref}
C {lab_pin.sym} 580 -400 0 0 {name=l_MP2_3_G lab=vbp}
C {lab_pin.sym} 620 -430 0 0 {name=l_MP2_3_S lab=vdd}
C {lab_pin.sym} 620 -400 0 0 {name=l_MP2_3_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -400 0 0 {name=MP2_4 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 740 -370 0 0 {name=l_MP2_4_D lab=vref}
C {lab_pin.sym} 700 -400 0 0 {name=l_MP2_4_G lab=vbp}
C {lab_pin.sym} 740 -430 0 0 {name=l_MP2_4_S lab=vdd}
C {lab_pin.sym} 740 -400 0 0 {name=l_MP2_4_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 840 -400 0 0 {name=MP2_5 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 -370 0 0 {name=l_MP2_5_D lab=vref}
C {lab_pin.sym} 820 -400 0 0 {name=l_MP2_5_G lab=vbp}
C {lab_pin.sym} 860 -430 0 0 {name=l_MP2_5_S lab=vdd}
C {lab_pin.sym} 860 -400 0 0 {name=l_MP2_5_B lab=vdd}
C {sky130_fd_pr/pnp_05v5.sym} 0 -150 0 0 {name=Q1 model=pnp_05v5_W0p68L0p68 m=1 spiceprefix=X}
C {lab_pin.sym} 20 -180 0 0 {name=l_Q1_emitter lab=emit}
C {lab_pin.sym} -20 -150 0 0 {name=l_Q1_base lab=vss}
C {lab_pin.sym} 20 -120 0 0 {name=l_Q1_collector lab=vss}
T {VBE} 40 -195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 -150 0 0 {name=R1_1 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -180 0 0 {name=l_R1_1_P lab=emit}
C {lab_pin.sym} 300 -120 0 0 {name=l_R1_1_M lab=r1_1}
C {lab_pin.sym} 280 -150 0 0 {name=l_R1_1_B lab=vss}
T {R1, 19 units} 340 -195 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 420 -150 0 0 {name=R1_2 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 -180 0 0 {name=l_R1_2_P lab=r1_1}
C {lab_pin.sym} 420 -120 0 0 {name=l_R1_2_M lab=r1_2}
C {lab_pin.sym} 400 -150 0 0 {name=l_R1_2_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 -150 0 0 {name=R1_3 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 -180 0 0 {name=l_R1_3_P lab=r1_2}
C {lab_pin.sym} 540 -120 0 0 {name=l_R1_3_M lab=r1_3}
C {lab_pin.sym} 520 -150 0 0 {name=l_R1_3_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 660 -150 0 0 {name=R1_4 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 660 -180 0 0 {name=l_R1_4_P lab=r1_3}
C {lab_pin.sym} 660 -120 0 0 {name=l_R1_4_M lab=r1_4}
C {lab_pin.sym} 640 -150 0 0 {name=l_R1_4_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 780 -150 0 0 {name=R1_5 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 -180 0 0 {name=l_R1_5_P lab=r1_4}
C {lab_pin.sym} 780 -120 0 0 {name=l_R1_5_M lab=r1_5}
C {lab_pin.sym} 760 -150 0 0 {name=l_R1_5_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 -150 0 0 {name=R1_6 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -180 0 0 {name=l_R1_6_P lab=r1_5}
C {lab_pin.sym} 900 -120 0 0 {name=l_R1_6_M lab=r1_6}
C {lab_pin.sym} 880 -150 0 0 {name=l_R1_6_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1020 -150 0 0 {name=R1_7 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 -180 0 0 {name=l_R1_7_P lab=r1_6}
C {lab_pin.sym} 1020 -120 0 0 {name=l_R1_7_M lab=r1_7}
C {lab_pin.sym} 1000 -150 0 0 {name=l_R1_7_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1140 -150 0 0 {name=R1_8 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 -180 0 0 {name=l_R1_8_P lab=r1_7}
C {lab_pin.sym} 1140 -120 0 0 {name=l_R1_8_M lab=r1_8}
C {lab_pin.sym} 1120 -150 0 0 {name=l_R1_8_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1260 -150 0 0 {name=R1_9 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -180 0 0 {name=l_R1_9_P lab=r1_8}
C {lab_pin.sym} 1260 -120 0 0 {name=l_R1_9_M lab=r1_9}
C {lab_pin.sym} 1240 -150 0 0 {name=l_R1_9_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1380 -150 0 0 {name=R1_10 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 -180 0 0 {name=l_R1_10_P lab=r1_9}
C {lab_pin.sym} 1380 -120 0 0 {name=l_R1_10_M lab=r1_10}
C {lab_pin.sym} 1360 -150 0 0 {name=l_R1_10_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1500 -150 0 0 {name=R1_11 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -180 0 0 {name=l_R1_11_P lab=r1_10}
C {lab_pin.sym} 1500 -120 0 0 {name=l_R1_11_M lab=r1_11}
C {lab_pin.sym} 1480 -150 0 0 {name=l_R1_11_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1620 -150 0 0 {name=R1_12 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 -180 0 0 {name=l_R1_12_P lab=r1_11}
C {lab_pin.sym} 1620 -120 0 0 {name=l_R1_12_M lab=r1_12}
C {lab_pin.sym} 1600 -150 0 0 {name=l_R1_12_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1740 -150 0 0 {name=R1_13 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 -180 0 0 {name=l_R1_13_P lab=r1_12}
C {lab_pin.sym} 1740 -120 0 0 {name=l_R1_13_M lab=r1_13}
C {lab_pin.sym} 1720 -150 0 0 {name=l_R1_13_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1860 -150 0 0 {name=R1_14 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1860 -180 0 0 {name=l_R1_14_P lab=r1_13}
C {lab_pin.sym} 1860 -120 0 0 {name=l_R1_14_M lab=r1_14}
C {lab_pin.sym} 1840 -150 0 0 {name=l_R1_14_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1980 -150 0 0 {name=R1_15 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 -180 0 0 {name=l_R1_15_P lab=r1_14}
C {lab_pin.sym} 1980 -120 0 0 {name=l_R1_15_M lab=r1_15}
C {lab_pin.sym} 1960 -150 0 0 {name=l_R1_15_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2100 -150 0 0 {name=R1_16 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -180 0 0 {name=l_R1_16_P lab=r1_15}
C {lab_pin.sym} 2100 -120 0 0 {name=l_R1_16_M lab=r1_16}
C {lab_pin.sym} 2080 -150 0 0 {name=l_R1_16_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2220 -150 0 0 {name=R1_17 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 -180 0 0 {name=l_R1_17_P lab=r1_16}
C {lab_pin.sym} 2220 -120 0 0 {name=l_R1_17_M lab=r1_17}
C {lab_pin.sym} 2200 -150 0 0 {name=l_R1_17_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2340 -150 0 0 {name=R1_18 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 -180 0 0 {name=l_R1_18_P lab=r1_17}
C {lab_pin.sym} 2340 -120 0 0 {name=l_R1_18_M lab=r1_18}
C {lab_pin.sym} 2320 -150 0 0 {name=l_R1_18_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2460 -150 0 0 {name=R1_19 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2460 -180 0 0 {name=l_R1_19_P lab=r1_18}
C {lab_pin.sym} 2460 -120 0 0 {name=l_R1_19_M lab=vref}
C {lab_pin.sym} 2440 -150 0 0 {name=l_R1_19_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 300 100 0 0 {name=R2_1 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l_R2_1_P lab=vref}
C {lab_pin.sym} 300 130 0 0 {name=l_R2_1_M lab=r2_1}
C {lab_pin.sym} 280 100 0 0 {name=l_R2_1_B lab=vss}
T {R2, 19 units} 340 55 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 420 100 0 0 {name=R2_2 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 420 70 0 0 {name=l_R2_2_P lab=r2_1}
C {lab_pin.sym} 420 130 0 0 {name=l_R2_2_M lab=r2_2}
C {lab_pin.sym} 400 100 0 0 {name=l_R2_2_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 540 100 0 0 {name=R2_3 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 540 70 0 0 {name=l_R2_3_P lab=r2_2}
C {lab_pin.sym} 540 130 0 0 {name=l_R2_3_M lab=r2_3}
C {lab_pin.sym} 520 100 0 0 {name=l_R2_3_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 660 100 0 0 {name=R2_4 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 660 70 0 0 {name=l_R2_4_P lab=r2_3}
C {lab_pin.sym} 660 130 0 0 {name=l_R2_4_M lab=r2_4}
C {lab_pin.sym} 640 100 0 0 {name=l_R2_4_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 780 100 0 0 {name=R2_5 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 780 70 0 0 {name=l_R2_5_P lab=r2_4}
C {lab_pin.sym} 780 130 0 0 {name=l_R2_5_M lab=r2_5}
C {lab_pin.sym} 760 100 0 0 {name=l_R2_5_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 900 100 0 0 {name=R2_6 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l_R2_6_P lab=r2_5}
C {lab_pin.sym} 900 130 0 0 {name=l_R2_6_M lab=r2_6}
C {lab_pin.sym} 880 100 0 0 {name=l_R2_6_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1020 100 0 0 {name=R2_7 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1020 70 0 0 {name=l_R2_7_P lab=r2_6}
C {lab_pin.sym} 1020 130 0 0 {name=l_R2_7_M lab=r2_7}
C {lab_pin.sym} 1000 100 0 0 {name=l_R2_7_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1140 100 0 0 {name=R2_8 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1140 70 0 0 {name=l_R2_8_P lab=r2_7}
C {lab_pin.sym} 1140 130 0 0 {name=l_R2_8_M lab=r2_8}
C {lab_pin.sym} 1120 100 0 0 {name=l_R2_8_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1260 100 0 0 {name=R2_9 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1260 70 0 0 {name=l_R2_9_P lab=r2_8}
C {lab_pin.sym} 1260 130 0 0 {name=l_R2_9_M lab=r2_9}
C {lab_pin.sym} 1240 100 0 0 {name=l_R2_9_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1380 100 0 0 {name=R2_10 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1380 70 0 0 {name=l_R2_10_P lab=r2_9}
C {lab_pin.sym} 1380 130 0 0 {name=l_R2_10_M lab=r2_10}
C {lab_pin.sym} 1360 100 0 0 {name=l_R2_10_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1500 100 0 0 {name=R2_11 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 70 0 0 {name=l_R2_11_P lab=r2_10}
C {lab_pin.sym} 1500 130 0 0 {name=l_R2_11_M lab=r2_11}
C {lab_pin.sym} 1480 100 0 0 {name=l_R2_11_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1620 100 0 0 {name=R2_12 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1620 70 0 0 {name=l_R2_12_P lab=r2_11}
C {lab_pin.sym} 1620 130 0 0 {name=l_R2_12_M lab=r2_12}
C {lab_pin.sym} 1600 100 0 0 {name=l_R2_12_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1740 100 0 0 {name=R2_13 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1740 70 0 0 {name=l_R2_13_P lab=r2_12}
C {lab_pin.sym} 1740 130 0 0 {name=l_R2_13_M lab=r2_13}
C {lab_pin.sym} 1720 100 0 0 {name=l_R2_13_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1860 100 0 0 {name=R2_14 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1860 70 0 0 {name=l_R2_14_P lab=r2_13}
C {lab_pin.sym} 1860 130 0 0 {name=l_R2_14_M lab=r2_14}
C {lab_pin.sym} 1840 100 0 0 {name=l_R2_14_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1980 100 0 0 {name=R2_15 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1980 70 0 0 {name=l_R2_15_P lab=r2_14}
C {lab_pin.sym} 1980 130 0 0 {name=l_R2_15_M lab=r2_15}
C {lab_pin.sym} 1960 100 0 0 {name=l_R2_15_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2100 100 0 0 {name=R2_16 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 70 0 0 {name=l_R2_16_P lab=r2_15}
C {lab_pin.sym} 2100 130 0 0 {name=l_R2_16_M lab=r2_16}
C {lab_pin.sym} 2080 100 0 0 {name=l_R2_16_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2220 100 0 0 {name=R2_17 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2220 70 0 0 {name=l_R2_17_P lab=r2_16}
C {lab_pin.sym} 2220 130 0 0 {name=l_R2_17_M lab=r2_17}
C {lab_pin.sym} 2200 100 0 0 {name=l_R2_17_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2340 100 0 0 {name=R2_18 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2340 70 0 0 {name=l_R2_18_P lab=r2_17}
C {lab_pin.sym} 2340 130 0 0 {name=l_R2_18_M lab=r2_18}
C {lab_pin.sym} 2320 100 0 0 {name=l_R2_18_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 2460 100 0 0 {name=R2_19 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2460 70 0 0 {name=l_R2_19_P lab=r2_18}
C {lab_pin.sym} 2460 130 0 0 {name=l_R2_19_M lab=vss}
C {lab_pin.sym} 2440 100 0 0 {name=l_R2_19_B lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=CF model=cap_mim_m3_1 W=18 L=18 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l_CF_c0 lab=vref}
C {lab_pin.sym} 0 130 0 0 {name=l_CF_c1 lab=vss}
T {filter 0.65 pF, 5.5 us alone, about 6 us with the comparator gate} 40 55 0 0 0.15 0.15 {}
C {capa.sym} 0 400 0 0 {name=Cw_emit m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 370 0 0 {name=l_Cw_emit_p lab=emit}
C {lab_pin.sym} 0 430 0 0 {name=l_Cw_emit_m lab=vss}
C {capa.sym} 120 400 0 0 {name=Cw_r1_1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 370 0 0 {name=l_Cw_r1_1_p lab=r1_1}
C {lab_pin.sym} 120 430 0 0 {name=l_Cw_r1_1_m lab=vss}
C {capa.sym} 240 400 0 0 {name=Cw_r1_2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 370 0 0 {name=l_Cw_r1_2_p lab=r1_2}
C {lab_pin.sym} 240 430 0 0 {name=l_Cw_r1_2_m lab=vss}
C {capa.sym} 360 400 0 0 {name=Cw_r1_3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 370 0 0 {name=l_Cw_r1_3_p lab=r1_3}
C {lab_pin.sym} 360 430 0 0 {name=l_Cw_r1_3_m lab=vss}
C {capa.sym} 480 400 0 0 {name=Cw_r1_4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 370 0 0 {name=l_Cw_r1_4_p lab=r1_4}
C {lab_pin.sym} 480 430 0 0 {name=l_Cw_r1_4_m lab=vss}
C {capa.sym} 600 400 0 0 {name=Cw_r1_5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 370 0 0 {name=l_Cw_r1_5_p lab=r1_5}
C {lab_pin.sym} 600 430 0 0 {name=l_Cw_r1_5_m lab=vss}
C {capa.sym} 720 400 0 0 {name=Cw_r1_6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 370 0 0 {name=l_Cw_r1_6_p lab=r1_6}
C {lab_pin.sym} 720 430 0 0 {name=l_Cw_r1_6_m lab=vss}
C {capa.sym} 840 400 0 0 {name=Cw_r1_7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 370 0 0 {name=l_Cw_r1_7_p lab=r1_7}
C {lab_pin.sym} 840 430 0 0 {name=l_Cw_r1_7_m lab=vss}
C {capa.sym} 960 400 0 0 {name=Cw_r1_8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 370 0 0 {name=l_Cw_r1_8_p lab=r1_8}
C {lab_pin.sym} 960 430 0 0 {name=l_Cw_r1_8_m lab=vss}
C {capa.sym} 1080 400 0 0 {name=Cw_r1_9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 370 0 0 {name=l_Cw_r1_9_p lab=r1_9}
C {lab_pin.sym} 1080 430 0 0 {name=l_Cw_r1_9_m lab=vss}
C {capa.sym} 1200 400 0 0 {name=Cw_r1_10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 370 0 0 {name=l_Cw_r1_10_p lab=r1_10}
C {lab_pin.sym} 1200 430 0 0 {name=l_Cw_r1_10_m lab=vss}
C {capa.sym} 1320 400 0 0 {name=Cw_r1_11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1320 370 0 0 {name=l_Cw_r1_11_p lab=r1_11}
C {lab_pin.sym} 1320 430 0 0 {name=l_Cw_r1_11_m lab=vss}
C {capa.sym} 1440 400 0 0 {name=Cw_r1_12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 370 0 0 {name=l_Cw_r1_12_p lab=r1_12}
C {lab_pin.sym} 1440 430 0 0 {name=l_Cw_r1_12_m lab=vss}
C {capa.sym} 1560 400 0 0 {name=Cw_r1_13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 370 0 0 {name=l_Cw_r1_13_p lab=r1_13}
C {lab_pin.sym} 1560 430 0 0 {name=l_Cw_r1_13_m lab=vss}
C {capa.sym} 1680 400 0 0 {name=Cw_r1_14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 370 0 0 {name=l_Cw_r1_14_p lab=r1_14}
C {lab_pin.sym} 1680 430 0 0 {name=l_Cw_r1_14_m lab=vss}
C {capa.sym} 1800 400 0 0 {name=Cw_r1_15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 370 0 0 {name=l_Cw_r1_15_p lab=r1_15}
C {lab_pin.sym} 1800 430 0 0 {name=l_Cw_r1_15_m lab=vss}
C {capa.sym} 0 520 0 0 {name=Cw_r1_16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 490 0 0 {name=l_Cw_r1_16_p lab=r1_16}
C {lab_pin.sym} 0 550 0 0 {name=l_Cw_r1_16_m lab=vss}
C {capa.sym} 120 520 0 0 {name=Cw_r1_17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 490 0 0 {name=l_Cw_r1_17_p lab=r1_17}
C {lab_pin.sym} 120 550 0 0 {name=l_Cw_r1_17_m lab=vss}
C {capa.sym} 240 520 0 0 {name=Cw_r1_18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 490 0 0 {name=l_Cw_r1_18_p lab=r1_18}
C {lab_pin.sym} 240 550 0 0 {name=l_Cw_r1_18_m lab=vss}
C {capa.sym} 360 520 0 0 {name=Cw_r2_1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 490 0 0 {name=l_Cw_r2_1_p lab=r2_1}
C {lab_pin.sym} 360 550 0 0 {name=l_Cw_r2_1_m lab=vss}
C {capa.sym} 480 520 0 0 {name=Cw_r2_2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 490 0 0 {name=l_Cw_r2_2_p lab=r2_2}
C {lab_pin.sym} 480 550 0 0 {name=l_Cw_r2_2_m lab=vss}
C {capa.sym} 600 520 0 0 {name=Cw_r2_3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 490 0 0 {name=l_Cw_r2_3_p lab=r2_3}
C {lab_pin.sym} 600 550 0 0 {name=l_Cw_r2_3_m lab=vss}
C {capa.sym} 720 520 0 0 {name=Cw_r2_4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 490 0 0 {name=l_Cw_r2_4_p lab=r2_4}
C {lab_pin.sym} 720 550 0 0 {name=l_Cw_r2_4_m lab=vss}
C {capa.sym} 840 520 0 0 {name=Cw_r2_5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 490 0 0 {name=l_Cw_r2_5_p lab=r2_5}
C {lab_pin.sym} 840 550 0 0 {name=l_Cw_r2_5_m lab=vss}
C {capa.sym} 960 520 0 0 {name=Cw_r2_6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 490 0 0 {name=l_Cw_r2_6_p lab=r2_6}
C {lab_pin.sym} 960 550 0 0 {name=l_Cw_r2_6_m lab=vss}
C {capa.sym} 1080 520 0 0 {name=Cw_r2_7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 490 0 0 {name=l_Cw_r2_7_p lab=r2_7}
C {lab_pin.sym} 1080 550 0 0 {name=l_Cw_r2_7_m lab=vss}
C {capa.sym} 1200 520 0 0 {name=Cw_r2_8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 490 0 0 {name=l_Cw_r2_8_p lab=r2_8}
C {lab_pin.sym} 1200 550 0 0 {name=l_Cw_r2_8_m lab=vss}
C {capa.sym} 1320 520 0 0 {name=Cw_r2_9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1320 490 0 0 {name=l_Cw_r2_9_p lab=r2_9}
C {lab_pin.sym} 1320 550 0 0 {name=l_Cw_r2_9_m lab=vss}
C {capa.sym} 1440 520 0 0 {name=Cw_r2_10 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 490 0 0 {name=l_Cw_r2_10_p lab=r2_10}
C {lab_pin.sym} 1440 550 0 0 {name=l_Cw_r2_10_m lab=vss}
C {capa.sym} 1560 520 0 0 {name=Cw_r2_11 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 490 0 0 {name=l_Cw_r2_11_p lab=r2_11}
C {lab_pin.sym} 1560 550 0 0 {name=l_Cw_r2_11_m lab=vss}
C {capa.sym} 1680 520 0 0 {name=Cw_r2_12 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 490 0 0 {name=l_Cw_r2_12_p lab=r2_12}
C {lab_pin.sym} 1680 550 0 0 {name=l_Cw_r2_12_m lab=vss}
C {capa.sym} 1800 520 0 0 {name=Cw_r2_13 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 490 0 0 {name=l_Cw_r2_13_p lab=r2_13}
C {lab_pin.sym} 1800 550 0 0 {name=l_Cw_r2_13_m lab=vss}
C {capa.sym} 0 640 0 0 {name=Cw_r2_14 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 610 0 0 {name=l_Cw_r2_14_p lab=r2_14}
C {lab_pin.sym} 0 670 0 0 {name=l_Cw_r2_14_m lab=vss}
C {capa.sym} 120 640 0 0 {name=Cw_r2_15 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 610 0 0 {name=l_Cw_r2_15_p lab=r2_15}
C {lab_pin.sym} 120 670 0 0 {name=l_Cw_r2_15_m lab=vss}
C {capa.sym} 240 640 0 0 {name=Cw_r2_16 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 610 0 0 {name=l_Cw_r2_16_p lab=r2_16}
C {lab_pin.sym} 240 670 0 0 {name=l_Cw_r2_16_m lab=vss}
C {capa.sym} 360 640 0 0 {name=Cw_r2_17 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 610 0 0 {name=l_Cw_r2_17_p lab=r2_17}
C {lab_pin.sym} 360 670 0 0 {name=l_Cw_r2_17_m lab=vss}
C {capa.sym} 480 640 0 0 {name=Cw_r2_18 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 610 0 0 {name=l_Cw_r2_18_p lab=r2_18}
C {lab_pin.sym} 480 670 0 0 {name=l_Cw_r2_18_m lab=vss}
