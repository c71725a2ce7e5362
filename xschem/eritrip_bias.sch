v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -560 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -520 0 0 {name=p_vbp lab=vbp}
C {opin.sym} -400 -480 0 0 {name=p_ready lab=ready}
T {core} 0 -560 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPD1 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 -370 0 0 {name=l_MPD1_D lab=vbp}
C {lab_pin.sym} -20 -400 0 0 {name=l_MPD1_G lab=vbp}
C {lab_pin.sym} 20 -430 0 0 {name=l_MPD1_S lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l_MPD1_B lab=vdd}
T {diode, unit} 40 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -400 0 0 {name=MPM1 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -370 0 0 {name=l_MPM1_D lab=vbn}
C {lab_pin.sym} 280 -400 0 0 {name=l_MPM1_G lab=vbp}
C {lab_pin.sym} 320 -430 0 0 {name=l_MPM1_S lab=vdd}
C {lab_pin.sym} 320 -400 0 0 {name=l_MPM1_B lab=vdd}
T {1:1 mirror, unit} 340 -445 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 120 -400 0 0 {name=MPD2 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 140 -370 0 0 {name=l_MPD2_D lab=vbp}
C {lab_pin.sym} 100 -400 0 0 {name=l_MPD2_G lab=vbp}
C {lab_pin.sym} 140 -430 0 0 {name=l_MPD2_S lab=vdd}
C {lab_pin.sym} 140 -400 0 0 {name=l_MPD2_B lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -400 0 0 {name=MPM2 W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 440 -370 0 0 {name=l_MPM2_D lab=vbn}
C {lab_pin.sym} 400 -400 0 0 {name=l_MPM2_G lab=vbp}
C {lab_pin.sym} 440 -430 0 0 {name=l_MPM2_S lab=vdd}
C {lab_pin.sym} 440 -400 0 0 {name=l_MPM2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=MN0 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l_MN0_D lab=vbn}
C {lab_pin.sym} 280 -200 0 0 {name=l_MN0_G lab=vbn}
C {lab_pin.sym} 320 -170 0 0 {name=l_MN0_S lab=vss}
C {lab_pin.sym} 320 -200 0 0 {name=l_MN0_B lab=vss}
T {K pair unit, long for matching} 340 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=MNK1 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l_MNK1_D lab=vbp}
C {lab_pin.sym} 580 -200 0 0 {name=l_MNK1_G lab=vbn}
C {lab_pin.sym} 620 -170 0 0 {name=l_MNK1_S lab=nsrc}
C {lab_pin.sym} 620 -200 0 0 {name=l_MNK1_B lab=vss}
T {K = 16 repeated units} 640 -245 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -200 0 0 {name=MNK2 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 740 -230 0 0 {name=l_MNK2_D lab=vbp}
C {lab_pin.sym} 700 -200 0 0 {name=l_MNK2_G lab=vbn}
C {lab_pin.sym} 740 -170 0 0 {name=l_MNK2_S lab=nsrc}
C {lab_pin.sym} 740 -200 0 0 {name=l_MNK2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 0 {name=MNK3 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 860 -230 0 0 {name=l_MNK3_D lab=vbp}
C {lab_pin.sym} 820 -200 0 0 {name=l_MNK3_G lab=vbn}
C {lab_pin.sym} 860 -170 0 0 {name=l_MNK3_S lab=nsrc}
C {lab_pin.sym} 860 -200 0 0 {name=l_MNK3_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 960 -200 0 0 {name=MNK4 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 980 -230 0 0 {name=l_MNK4_D lab=vbp}
C {lab_pin.sym} 940 -200 0 0 {name=l_MNK4_G lab=vbn}
C {lab_pin.sym} 980 -170 0 0 {name=l_MNK4_S lab=nsrc}
C {lab_pin.sym} 980 -200 0 0 {name=l_MNK4_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1080 -200 0 0 {name=MNK5 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1100 -230 0 0 {name=l_MNK5_D lab=vbp}
C {lab_pin.sym} 1060 -200 0 0 {name=l_MNK5_G lab=vbn}
C {lab_pin.sym} 1100 -170 0 0 {name=l_MNK5_S lab=nsrc}
C {lab_pin.sym} 1100 -200 0 0 {name=l_MNK5_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -200 0 0 {name=MNK6 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l_MNK6_D lab=vbp}
C {lab_pin.sym} 1180 -200 0 0 {name=l_MNK6_G lab=vbn}
C {lab_pin.sym} 1220 -170 0 0 {name=l_MNK6_S lab=nsrc}
C {lab_pin.sym} 1220 -200 0 0 {name=l_MNK6_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -200 0 0 {name=MNK7 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1340 -230 0 0 {name=l_MNK7_D lab=vbp}
C {lab_pin.sym} 1300 -200 0 0 {name=l_MNK7_G lab=vbn}
C {lab_pin.sym} 1340 -170 0 0 {name=l_MNK7_S lab=nsrc}
C {lab_pin.sym} 1340 -200 0 0 {name=l_MNK7_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1440 -200 0 0 {name=MNK8 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1460 -230 0 0 {name=l_MNK8_D lab=vbp}
C {lab_pin.sym} 1420 -200 0 0 {name=l_MNK8_G lab=vbn}
C {lab_pin.sym} 1460 -170 0 0 {name=l_MNK8_S lab=nsrc}
C {lab_pin.sym} 1460 -200 0 0 {name=l_MNK8_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -200 0 0 {name=MNK9 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1580 -230 0 0 {name=l_MNK9_D lab=vbp}
C {lab_pin.sym} 1540 -200 0 0 {name=l_MNK9_G lab=vbn}
C {lab_pin.sym} 1580 -170 0 0 {name=l_MNK9_S lab=nsrc}
C {lab_pin.sym} 1580 -200 0 0 {name=l_MNK9_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=MNK10 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1700 -230 0 0 {name=l_MNK10_D lab=vbp}
C {lab_pin.sym} 1660 -200 0 0 {name=l_MNK10_G lab=vbn}
C {lab_pin.sym} 1700 -170 0 0 {name=l_MNK10_S lab=nsrc}
C {lab_pin.sym} 1700 -200 0 0 {name=l_MNK10_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -200 0 0 {name=MNK11 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 0 {name=l_MNK11_D lab=vbp}
C {lab_pin.sym} 1780 -200 0 0 {name=l_MNK11_G lab=vbn}
C {lab_pin.sym} 1820 -170 0 0 {name=l_MNK11_S lab=nsrc}
C {lab_pin.sym} 1820 -200 0 0 {name=l_MNK11_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=MNK12 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1940 -230 0 0 {name=l_MNK12_D lab=vbp}
C {lab_pin.sym} 1900 -200 0 0 {name=l_MNK12_G lab=vbn}
C {lab_pin.sym} 1940 -170 0 0 {name=l_MNK12_S lab=nsrc}
C {lab_pin.sym} 1940 -200 0 0 {name=l_MNK12_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 -200 0 0 {name=MNK13 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2060 -230 0 0 {name=l_MNK13_D lab=vbp}
C {lab_pin.sym} 2020 -200 0 0 {name=l_MNK13_G lab=vbn}
C {lab_pin.sym} 2060 -170 0 0 {name=l_MNK13_S lab=nsrc}
C {lab_pin.sym} 2060 -200 0 0 {name=l_MNK13_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2160 -200 0 0 {name=MNK14 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2180 -230 0 0 {name=l_MNK14_D lab=vbp}
C {lab_pin.sym} 2140 -200 0 0 {name=l_MNK14_G lab=vbn}
C {lab_pin.sym} 2180 -170 0 0 {name=l_MNK14_S lab=nsrc}
C {lab_pin.sym} 2180 -200 0 0 {name=l_MNK14_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2280 -200 0 0 {name=MNK15 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2300 -230 0 0 {name=l_MNK15_D lab=vbp}
C {lab_pin.sym} 2260 -200 0 0 {name=l_MNK15_G lab=vbn}
C {lab_pin.sym} 2300 -170 0 0 {name=l_MNK15_S lab=nsrc}
C {lab_pin.sym} 2300 -200 0 0 {name=l_MNK15_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MNK16 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 0 {name=l_MNK16_D lab=vbp}
C {lab_pin.sym} 2380 -200 0 0 {name=l_MNK16_G lab=vbn}
C {lab_pin.sym} 2420 -170 0 0 {name=l_MNK16_S lab=nsrc}
C {lab_pin.sym} 2420 -200 0 0 {name=l_MNK16_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 0 0 0 {name=RB1 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=l_RB1_P lab=nsrc}
C {lab_pin.sym} 600 30 0 0 {name=l_RB1_M lab=rb1}
C {lab_pin.sym} 580 0 0 0 {name=l_RB1_B lab=vss}
T {Rb, 8 units, I Rb = n VT ln K} 640 -45 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 0 0 0 {name=RB2 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 -30 0 0 {name=l_RB2_P lab=rb1}
C {lab_pin.sym} 720 30 0 0 {name=l_RB2_M lab=rb2}
C {lab_pin.sym} 700 0 0 0 {name=l_RB2_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 840 0 0 0 {name=RB3 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 -30 0 0 {name=l_RB3_P lab=rb2}
C {lab_pin.sym} 840 30 0 0 {name=l_RB3_M lab=rb3}
C {lab_pin.sym} 820 0 0 0 {name=l_RB3_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 0 0 0 {name=RB4 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 -30 0 0 {name=l_RB4_P lab=rb3}
C {lab_pin.sym} 960 30 0 0 {name=l_RB4_M lab=rb4}
C {lab_pin.sym} 940 0 0 0 {name=l_RB4_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1080 0 0 0 {name=RB5 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -30 0 0 {name=l_RB5_P lab=rb4}
C {lab_pin.sym} 1080 30 0 0 {name=l_RB5_M lab=rb5}
C {lab_pin.sym} 1060 0 0 0 {name=l_RB5_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 0 0 0 {name=RB6 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l_RB6_P lab=rb5}
C {lab_pin.sym} 1200 30 0 0 {name=l_RB6_M lab=rb6}
C {lab_pin.sym} 1180 0 0 0 {name=l_RB6_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1320 0 0 0 {name=RB7 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 -30 0 0 {name=l_RB7_P lab=rb6}
C {lab_pin.sym} 1320 30 0 0 {name=l_RB7_M lab=rb7}
C {lab_pin.sym} 1300 0 0 0 {name=l_RB7_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 0 0 0 {name=RB8 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 -30 0 0 {name=l_RB8_P lab=rb7}
C {lab_pin.sym} 1440 30 0 0 {name=l_RB8_M lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l_RB8_B lab=vss}
T {replica and level detectors} 0 200 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPR W=4 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l_MPR_D lab=det}
C {lab_pin.sym} -20 300 0 0 {name=l_MPR_G lab=vbp}
C {lab_pin.sym} 20 270 0 0 {name=l_MPR_S lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l_MPR_B lab=vdd}
T {replica, unit} 40 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 300 0 0 {name=MNS1 W=4 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 270 0 0 {name=l_MNS1_D lab=det}
C {lab_pin.sym} 280 300 0 0 {name=l_MNS1_G lab=vbn}
C {lab_pin.sym} 320 330 0 0 {name=l_MNS1_S lab=ssrc}
C {lab_pin.sym} 320 300 0 0 {name=l_MNS1_B lab=vss}
T {level sense, det rises above about 0.4 of design} 340 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 600 500 0 0 {name=RS1 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 0 0 {name=l_RS1_P lab=ssrc}
C {lab_pin.sym} 600 530 0 0 {name=l_RS1_M lab=rs1}
C {lab_pin.sym} 580 500 0 0 {name=l_RS1_B lab=vss}
T {Rs, 10 units} 640 455 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 720 500 0 0 {name=RS2 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 720 470 0 0 {name=l_RS2_P lab=rs1}
C {lab_pin.sym} 720 530 0 0 {name=l_RS2_M lab=rs2}
C {lab_pin.sym} 700 500 0 0 {name=l_RS2_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 840 500 0 0 {name=RS3 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 840 470 0 0 {name=l_RS3_P lab=rs2}
C {lab_pin.sym} 840 530 0 0 {name=l_RS3_M lab=rs3}
C {lab_pin.sym} 820 500 0 0 {name=l_RS3_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 960 500 0 0 {name=RS4 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 960 470 0 0 {name=l_RS4_P lab=rs3}
C {lab_pin.sym} 960 530 0 0 {name=l_RS4_M lab=rs4}
C {lab_pin.sym} 940 500 0 0 {name=l_RS4_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1080 500 0 0 {name=RS5 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 470 0 0 {name=l_RS5_P lab=rs4}
C {lab_pin.sym} 1080 530 0 0 {name=l_RS5_M lab=rs5}
C {lab_pin.sym} 1060 500 0 0 {name=l_RS5_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1200 500 0 0 {name=RS6 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 470 0 0 {name=l_RS6_P lab=rs5}
C {lab_pin.sym} 1200 530 0 0 {name=l_RS6_M lab=rs6}
C {lab_pin.sym} 1180 500 0 0 {name=l_RS6_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1320 500 0 0 {name=RS7 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1320 470 0 0 {name=l_RS7_P lab=rs6}
C {lab_pin.sym} 1320 530 0 0 {name=l_RS7_M lab=rs7}
C {lab_pin.sym} 1300 500 0 0 {name=l_RS7_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1440 500 0 0 {name=RS8 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 470 0 0 {name=l_RS8_P lab=rs7}
C {lab_pin.sym} 1440 530 0 0 {name=l_RS8_M lab=rs8}
C {lab_pin.sym} 1420 500 0 0 {name=l_RS8_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1560 500 0 0 {name=RS9 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1560 470 0 0 {name=l_RS9_P lab=rs8}
C {lab_pin.sym} 1560 530 0 0 {name=l_RS9_M lab=rs9}
C {lab_pin.sym} 1540 500 0 0 {name=l_RS9_B lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 1680 500 0 0 {name=RS10 L=200 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 470 0 0 {name=l_RS10_P lab=rs9}
C {lab_pin.sym} 1680 530 0 0 {name=l_RS10_M lab=vss}
C {lab_pin.sym} 1660 500 0 0 {name=l_RS10_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 300 0 0 {name=MPL W=2 L=8 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1920 330 0 0 {name=l_MPL_D lab=lag}
C {lab_pin.sym} 1880 300 0 0 {name=l_MPL_G lab=vbp}
C {lab_pin.sym} 1920 270 0 0 {name=l_MPL_S lab=vdd}
C {lab_pin.sym} 1920 300 0 0 {name=l_MPL_B lab=vdd}
T {half unit, lag is low once vbn has caught up} 1940 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 300 0 0 {name=MNL W=2 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 2220 270 0 0 {name=l_MNL_D lab=lag}
C {lab_pin.sym} 2180 300 0 0 {name=l_MNL_G lab=vbn}
C {lab_pin.sym} 2220 330 0 0 {name=l_MNL_S lab=vss}
C {lab_pin.sym} 2220 300 0 0 {name=l_MNL_B lab=vss}
T {half unit, twice MPL when settled} 2240 255 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 300 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 0 {name=l_CD_c0 lab=det}
C {lab_pin.sym} 1500 330 0 0 {name=l_CD_c1 lab=vss}
T {slows det against supply coupling at low current} 1540 255 0 0 0.15 0.15 {}
T {start-up and ready} 0 700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 800 0 0 {name=MPI1 W=0.42 L=1 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 830 0 0 {name=l_MPI1_D lab=lagb}
C {lab_pin.sym} -20 800 0 0 {name=l_MPI1_G lab=lag}
C {lab_pin.sym} 20 770 0 0 {name=l_MPI1_S lab=vdd}
C {lab_pin.sym} 20 800 0 0 {name=l_MPI1_B lab=vdd}
T {logic, L = 1} 40 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MNI1 W=0.42 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l_MNI1_D lab=lagb}
C {lab_pin.sym} -20 950 0 0 {name=l_MNI1_G lab=lag}
C {lab_pin.sym} 20 980 0 0 {name=l_MNI1_S lab=vss}
C {lab_pin.sym} 20 950 0 0 {name=l_MNI1_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 800 0 0 {name=MPA1 W=0.42 L=1 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 830 0 0 {name=l_MPA1_D lab=kick}
C {lab_pin.sym} 280 800 0 0 {name=l_MPA1_G lab=det}
C {lab_pin.sym} 320 770 0 0 {name=l_MPA1_S lab=vdd}
C {lab_pin.sym} 320 800 0 0 {name=l_MPA1_B lab=vdd}
T {kick = not (det and lagb)} 340 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 800 0 0 {name=MPA2 W=0.42 L=1 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 440 830 0 0 {name=l_MPA2_D lab=kick}
C {lab_pin.sym} 400 800 0 0 {name=l_MPA2_G lab=lagb}
C {lab_pin.sym} 440 770 0 0 {name=l_MPA2_S lab=vdd}
C {lab_pin.sym} 440 800 0 0 {name=l_MPA2_B lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 950 0 0 {name=MNA1 W=0.42 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 920 0 0 {name=l_MNA1_D lab=kick}
C {lab_pin.sym} 280 950 0 0 {name=l_MNA1_G lab=det}
C {lab_pin.sym} 320 980 0 0 {name=l_MNA1_S lab=nand}
C {lab_pin.sym} 320 950 0 0 {name=l_MNA1_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 1100 0 0 {name=MNA2 W=0.42 L=1 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 320 1070 0 0 {name=l_MNA2_D lab=nand}
C {lab_pin.sym} 280 1100 0 0 {name=l_MNA2_G lab=lagb}
C {lab_pin.sym} 320 1130 0 0 {name=l_MNA2_S lab=vss}
C {lab_pin.sym} 320 1100 0 0 {name=l_MNA2_B lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MPI2 W=0.42 L=1 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 830 0 0 {name=l_MPI2_D lab=ready}
C {lab_pin.sym} 580 800 0 0 {name=l_MPI2_G lab=kick}
C {lab_pin.sym} 620 770 0 0 {name=l_MPI2_S lab=vdd}
C {lab_pin.sym} 620 800 0 0 {name=l_MPI2_B lab=vdd}
T {ready buffer, skewed low} 640 755 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MNI2 W=1 L=0.5 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 620 920 0 0 {name=l_MNI2_D lab=ready}
C {lab_pin.sym} 580 950 0 0 {name=l_MNI2_G lab=kick}
C {lab_pin.sym} 620 980 0 0 {name=l_MNI2_S lab=vss}
C {lab_pin.sym} 620 950 0 0 {name=l_MNI2_B lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 950 0 0 {name=MSU W=0.42 L=8 model=nfet_01v8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 920 920 0 0 {name=l_MSU_D lab=vbp}
C {lab_pin.sym} 880 950 0 0 {name=l_MSU_G lab=kick}
C {lab_pin.sym} 920 980 0 0 {name=l_MSU_S lab=vss}
C {lab_pin.sym} 920 950 0 0 {name=l_MSU_B lab=vss}
T {start-up sink from vbp, off once ready} 940 905 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 800 0 0 {name=MSP W=0.5 L=4 model=pfet_01v8_lvt nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l_MSP_D lab=vbn}
C {lab_pin.sym} 1180 800 0 0 {name=l_MSP_G lab=ready}
C {lab_pin.sym} 1220 770 0 0 {name=l_MSP_S lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l_MSP_B lab=vdd}
T {start-up source into vbn, off once ready} 1240 755 0 0 0.15 0.15 {}
T {wire-load estimates, 2 fF each} 0 1300 0 0 0.3 0.3 {}
C {capa.sym} 0 1400 0 0 {name=Cw_vbn m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1370 0 0 {name=l_Cw_vbn_p lab=vbn}
C {lab_pin.sym} 0 1430 0 0 {name=l_Cw_vbn_m lab=vss}
C {capa.sym} 120 1400 0 0 {name=Cw_nsrc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 1370 0 0 {name=l_Cw_nsrc_p lab=nsrc}
C {lab_pin.sym} 120 1430 0 0 {name=l_Cw_nsrc_m lab=vss}
C {capa.sym} 240 1400 0 0 {name=Cw_det m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 1370 0 0 {name=l_Cw_det_p lab=det}
C {lab_pin.sym} 240 1430 0 0 {name=l_Cw_det_m lab=vss}
C {capa.sym} 360 1400 0 0 {name=Cw_ssrc m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1370 0 0 {name=l_Cw_ssrc_p lab=ssrc}
C {lab_pin.sym} 360 1430 0 0 {name=l_Cw_ssrc_m lab=vss}
C {capa.sym} 480 1400 0 0 {name=Cw_lag m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1370 0 0 {name=l_Cw_lag_p lab=lag}
C {lab_pin.sym} 480 1430 0 0 {name=l_Cw_lag_m lab=vss}
C {capa.sym} 600 1400 0 0 {name=Cw_lagb m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1370 0 0 {name=l_Cw_lagb_p lab=lagb}
C {lab_pin.sym} 600 1430 0 0 {name=l_Cw_lagb_m lab=vss}
C {capa.sym} 720 1400 0 0 {name=Cw_kick m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1370 0 0 {name=l_Cw_kick_p lab=kick}
C {lab_pin.sym} 720 1430 0 0 {name=l_Cw_kick_m lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cw_nand m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1370 0 0 {name=l_Cw_nand_p lab=nand}
C {lab_pin.sym} 840 1430 0 0 {name=l_Cw_nand_m lab=vss}
C {capa.sym} 960 1400 0 0 {name=Cw_rb1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 960 1370 0 0 {name=l_Cw_rb1_p lab=rb1}
C {lab_pin.sym} 960 1430 0 0 {name=l_Cw_rb1_m lab=vss}
C {capa.sym} 1080 1400 0 0 {name=Cw_rb2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1080 1370 0 0 {name=l_Cw_rb2_p lab=rb2}
C {lab_pin.sym} 1080 1430 0 0 {name=l_Cw_rb2_m lab=vss}
C {capa.sym} 1200 1400 0 0 {name=Cw_rb3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 1370 0 0 {name=l_Cw_rb3_p lab=rb3}
C {lab_pin.sym} 1200 1430 0 0 {name=l_Cw_rb3_m lab=vss}
C {capa.sym} 1320 1400 0 0 {name=Cw_rb4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1320 1370 0 0 {name=l_Cw_rb4_p lab=rb4}
C {lab_pin.sym} 1320 1430 0 0 {name=l_Cw_rb4_m lab=vss}
C {capa.sym} 1440 1400 0 0 {name=Cw_rb5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1440 1370 0 0 {name=l_Cw_rb5_p lab=rb5}
C {lab_pin.sym} 1440 1430 0 0 {name=l_Cw_rb5_m lab=vss}
C {capa.sym} 1560 1400 0 0 {name=Cw_rb6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1560 1370 0 0 {name=l_Cw_rb6_p lab=rb6}
C {lab_pin.sym} 1560 1430 0 0 {name=l_Cw_rb6_m lab=vss}
C {capa.sym} 1680 1400 0 0 {name=Cw_rb7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1680 1370 0 0 {name=l_Cw_rb7_p lab=rb7}
C {lab_pin.sym} 1680 1430 0 0 {name=l_Cw_rb7_m lab=vss}
C {capa.sym} 1800 1400 0 0 {name=Cw_rs1 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 1370 0 0 {name=l_Cw_rs1_p lab=rs1}
C {lab_pin.sym} 1800 1430 0 0 {name=l_Cw_rs1_m lab=vss}
C {capa.sym} 0 1520 0 0 {name=Cw_rs2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 0 1490 0 0 {name=l_Cw_rs2_p lab=rs2}
C {lab_pin.sym} 0 1550 0 0 {name=l_Cw_rs2_m lab=vss}
C {capa.sym} 120 1520 0 0 {name=Cw_rs3 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 120 1490 0 0 {name=l_Cw_rs3_p lab=rs3}
C {lab_pin.sym} 120 1550 0 0 {name=l_Cw_rs3_m lab=vss}
C {capa.sym} 240 1520 0 0 {name=Cw_rs4 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 240 1490 0 0 {name=l_Cw_rs4_p lab=rs4}
C {lab_pin.sym} 240 1550 0 0 {name=l_Cw_rs4_m lab=vss}
C {capa.sym} 360 1520 0 0 {name=Cw_rs5 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 1490 0 0 {name=l_Cw_rs5_p lab=rs5}
C {lab_pin.sym} 360 1550 0 0 {name=l_Cw_rs5_m lab=vss}
C {capa.sym} 480 1520 0 0 {name=Cw_rs6 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 480 1490 0 0 {name=l_Cw_rs6_p lab=rs6}
C {lab_pin.sym} 480 1550 0 0 {name=l_Cw_rs6_m lab=vss}
C {capa.sym} 600 1520 0 0 {name=Cw_rs7 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 600 1490 0 0 {name=l_Cw_rs7_p lab=rs7}
C {lab_pin.sym} 600 1550 0 0 {name=l_Cw_rs7_m lab=vss}
C {capa.sym} 720 1520 0 0 {name=Cw_rs8 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 720 1490 0 0 {name=l_Cw_rs8_p lab=rs8}
C {lab_pin.sym} 720 1550 0 0 {name=l_Cw_rs8_m lab=vss}
C {capa.sym} 840 1520 0 0 {name=Cw_rs9 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 840 1490 0 0 {name=l_Cw_rs9_p lab=rs9}
C {lab_pin.sym} 840 1550 0 0 {name=l_Cw_rs9_m lab=vss}
