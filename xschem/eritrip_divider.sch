v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=trim0}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=trim1}
C {devices/ipin.sym} -400 -80 0 0 {name=p5 lab=trim2}
C {devices/ipin.sym} -400 -50 0 0 {name=p6 lab=hyst}
C {devices/opin.sym} -400 -20 0 0 {name=p7 lab=vtap}
T {upper string, 15 units of 180k} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 0 0 0 {name=RU1
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 0 {name=l9 lab=upper1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vss}
T {W=1.41 L=121.70, 180k unit. The wide units halve the ratio mismatch of the 0.69 um units, and the string carries 400 nA so that its own substrate capacitance keeps the tap time constant near 1 us} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 100 0 0 {name=RU2
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l11 lab=upper1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l12 lab=upper2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 200 0 0 {name=RU3
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l14 lab=upper2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l15 lab=upper3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l16 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 300 0 0 {name=RU4
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=upper3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=upper4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 400 0 0 {name=RU5
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l20 lab=upper4}
C {devices/lab_pin.sym} 0 430 0 0 {name=l21 lab=upper5}
C {devices/lab_pin.sym} -20 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 500 0 0 {name=RU6
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l23 lab=upper5}
C {devices/lab_pin.sym} 0 530 0 0 {name=l24 lab=upper6}
C {devices/lab_pin.sym} -20 500 0 0 {name=l25 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 600 0 0 {name=RU7
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l26 lab=upper6}
C {devices/lab_pin.sym} 0 630 0 0 {name=l27 lab=upper7}
C {devices/lab_pin.sym} -20 600 0 0 {name=l28 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 700 0 0 {name=RU8
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l29 lab=upper7}
C {devices/lab_pin.sym} 0 730 0 0 {name=l30 lab=upper8}
C {devices/lab_pin.sym} -20 700 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 800 0 0 {name=RU9
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l32 lab=upper8}
C {devices/lab_pin.sym} 0 830 0 0 {name=l33 lab=upper9}
C {devices/lab_pin.sym} -20 800 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 900 0 0 {name=RU10
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l35 lab=upper9}
C {devices/lab_pin.sym} 0 930 0 0 {name=l36 lab=upper10}
C {devices/lab_pin.sym} -20 900 0 0 {name=l37 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1000 0 0 {name=RU11
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l38 lab=upper10}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l39 lab=upper11}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l40 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1100 0 0 {name=RU12
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l41 lab=upper11}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l42 lab=upper12}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l43 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1200 0 0 {name=RU13
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l44 lab=upper12}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l45 lab=upper13}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1300 0 0 {name=RU14
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l47 lab=upper13}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l48 lab=upper14}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l49 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 0 1400 0 0 {name=RU15
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l50 lab=upper14}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l51 lab=vtap}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l52 lab=vss}
T {lower string, 9 units of 180k} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 0 0 0 {name=RL1
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l53 lab=vtap}
C {devices/lab_pin.sym} 600 30 0 0 {name=l54 lab=lower1}
C {devices/lab_pin.sym} 580 0 0 0 {name=l55 lab=vss}
T {W=1.41 L=121.70, same unit as upper string} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 100 0 0 {name=RL2
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 70 0 0 {name=l56 lab=lower1}
C {devices/lab_pin.sym} 600 130 0 0 {name=l57 lab=lower2}
C {devices/lab_pin.sym} 580 100 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 200 0 0 {name=RL3
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 170 0 0 {name=l59 lab=lower2}
C {devices/lab_pin.sym} 600 230 0 0 {name=l60 lab=lower3}
C {devices/lab_pin.sym} 580 200 0 0 {name=l61 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 300 0 0 {name=RL4
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 270 0 0 {name=l62 lab=lower3}
C {devices/lab_pin.sym} 600 330 0 0 {name=l63 lab=lower4}
C {devices/lab_pin.sym} 580 300 0 0 {name=l64 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 400 0 0 {name=RL5
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 370 0 0 {name=l65 lab=lower4}
C {devices/lab_pin.sym} 600 430 0 0 {name=l66 lab=lower5}
C {devices/lab_pin.sym} 580 400 0 0 {name=l67 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 500 0 0 {name=RL6
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 470 0 0 {name=l68 lab=lower5}
C {devices/lab_pin.sym} 600 530 0 0 {name=l69 lab=lower6}
C {devices/lab_pin.sym} 580 500 0 0 {name=l70 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 600 0 0 {name=RL7
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l71 lab=lower6}
C {devices/lab_pin.sym} 600 630 0 0 {name=l72 lab=lower7}
C {devices/lab_pin.sym} 580 600 0 0 {name=l73 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 700 0 0 {name=RL8
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 670 0 0 {name=l74 lab=lower7}
C {devices/lab_pin.sym} 600 730 0 0 {name=l75 lab=lower8}
C {devices/lab_pin.sym} 580 700 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 600 800 0 0 {name=RL9
L=121.70
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 770 0 0 {name=l77 lab=lower8}
C {devices/lab_pin.sym} 600 830 0 0 {name=l78 lab=trim2_top}
C {devices/lab_pin.sym} 580 800 0 0 {name=l79 lab=vss}
T {trim2 segment, 8 units of 16.4k} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 0 0 0 {name=RTRIM2_1
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l80 lab=trim2_top}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l81 lab=trim2_1}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l82 lab=vss}
T {W=5.73 L=46.43, 1/11 of the main unit. Units this short at 1.41 um reached the resistor model's false solutions in the shorted segments, at the release of reset and in the operating point at ff_hot with every switch on, and the wide units need four times the voltage} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 100 0 0 {name=RTRIM2_2
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 70 0 0 {name=l83 lab=trim2_1}
C {devices/lab_pin.sym} 1200 130 0 0 {name=l84 lab=trim2_2}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 200 0 0 {name=RTRIM2_3
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l86 lab=trim2_2}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l87 lab=trim2_3}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 300 0 0 {name=RTRIM2_4
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 270 0 0 {name=l89 lab=trim2_3}
C {devices/lab_pin.sym} 1200 330 0 0 {name=l90 lab=trim2_4}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 400 0 0 {name=RTRIM2_5
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l92 lab=trim2_4}
C {devices/lab_pin.sym} 1200 430 0 0 {name=l93 lab=trim2_5}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 500 0 0 {name=RTRIM2_6
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 470 0 0 {name=l95 lab=trim2_5}
C {devices/lab_pin.sym} 1200 530 0 0 {name=l96 lab=trim2_6}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 600 0 0 {name=RTRIM2_7
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l98 lab=trim2_6}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l99 lab=trim2_7}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1200 700 0 0 {name=RTRIM2_8
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l101 lab=trim2_7}
C {devices/lab_pin.sym} 1200 730 0 0 {name=l102 lab=trim1_top}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l103 lab=vss}
T {trim1 segment, 4 units of 16.4k} 1660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1700 0 0 0 {name=RTRIM1_1
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 -30 0 0 {name=l104 lab=trim1_top}
C {devices/lab_pin.sym} 1700 30 0 0 {name=l105 lab=trim1_1}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l106 lab=vss}
T {W=5.73 L=46.43, 1/11 of the main unit} 1740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1700 100 0 0 {name=RTRIM1_2
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l107 lab=trim1_1}
C {devices/lab_pin.sym} 1700 130 0 0 {name=l108 lab=trim1_2}
C {devices/lab_pin.sym} 1680 100 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1700 200 0 0 {name=RTRIM1_3
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l110 lab=trim1_2}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l111 lab=trim1_3}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1700 300 0 0 {name=RTRIM1_4
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1700 270 0 0 {name=l113 lab=trim1_3}
C {devices/lab_pin.sym} 1700 330 0 0 {name=l114 lab=trim0_top}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l115 lab=vss}
T {trim0 segment, 2 units of 16.4k} 2160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2200 0 0 0 {name=RTRIM0_1
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 -30 0 0 {name=l116 lab=trim0_top}
C {devices/lab_pin.sym} 2200 30 0 0 {name=l117 lab=trim0_1}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l118 lab=vss}
T {W=5.73 L=46.43, 1/11 of the main unit} 2240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2200 100 0 0 {name=RTRIM0_2
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2200 70 0 0 {name=l119 lab=trim0_1}
C {devices/lab_pin.sym} 2200 130 0 0 {name=l120 lab=hyst_top}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l121 lab=vss}
T {hyst segment, 5 units of 16.4k} 2660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2700 0 0 0 {name=RHYST_1
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l122 lab=hyst_top}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l123 lab=hyst_1}
C {devices/lab_pin.sym} 2680 0 0 0 {name=l124 lab=vss}
T {W=5.73 L=46.43, 1/11 of the main unit} 2740 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2700 100 0 0 {name=RHYST_2
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 70 0 0 {name=l125 lab=hyst_1}
C {devices/lab_pin.sym} 2700 130 0 0 {name=l126 lab=hyst_2}
C {devices/lab_pin.sym} 2680 100 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2700 200 0 0 {name=RHYST_3
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l128 lab=hyst_2}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l129 lab=hyst_3}
C {devices/lab_pin.sym} 2680 200 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2700 300 0 0 {name=RHYST_4
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 270 0 0 {name=l131 lab=hyst_3}
C {devices/lab_pin.sym} 2700 330 0 0 {name=l132 lab=hyst_4}
C {devices/lab_pin.sym} 2680 300 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 2700 400 0 0 {name=RHYST_5
L=46.43
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l134 lab=hyst_4}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 2680 400 0 0 {name=l136 lab=vss}
T {shorting switches} 3160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=MSTRIM2
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l137 lab=trim2_top}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l138 lab=trim2}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l139 lab=trim1_top}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l140 lab=vss}
T {W=4 L=0.15, Ron 0.7k at 1.0 V gate, leak 3 pA at ff 70 C. nrd and nrs are 0 because the contact resistance is nothing against a 16k segment, and its internal node stalled the simulator} 3240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 200 0 0 {name=MSTRIM1
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 170 0 0 {name=l141 lab=trim1_top}
C {devices/lab_pin.sym} 3180 200 0 0 {name=l142 lab=trim1}
C {devices/lab_pin.sym} 3220 230 0 0 {name=l143 lab=trim0_top}
C {devices/lab_pin.sym} 3220 200 0 0 {name=l144 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 400 0 0 {name=MSTRIM0
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 370 0 0 {name=l145 lab=trim0_top}
C {devices/lab_pin.sym} 3180 400 0 0 {name=l146 lab=trim0}
C {devices/lab_pin.sym} 3220 430 0 0 {name=l147 lab=hyst_top}
C {devices/lab_pin.sym} 3220 400 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3200 600 0 0 {name=MSHYST
L=0.15
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 3220 570 0 0 {name=l149 lab=hyst_top}
C {devices/lab_pin.sym} 3180 600 0 0 {name=l150 lab=hyst_gate}
C {devices/lab_pin.sym} 3220 630 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 3220 600 0 0 {name=l152 lab=vss}
T {tap filter} 3760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 0 0 0 {name=CTAP model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 -30 0 0 {name=l153 lab=vtap}
C {devices/lab_pin.sym} 3800 30 0 0 {name=l154 lab=vss}
T {W=L=4, 32 fF. The string's own capacitance to substrate does most of the filtering, and 0.2 pF here made the assert time 10.6 us at ss_cold with trim code 3'b000} 3840 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 0 0 0 {name=CW1
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 -30 0 0 {name=l155 lab=upper1}
C {devices/lab_pin.sym} 4400 30 0 0 {name=l156 lab=vss}
T {two 1.41 um unit ends} 4440 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 100 0 0 {name=CW2
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 70 0 0 {name=l157 lab=upper2}
C {devices/lab_pin.sym} 4400 130 0 0 {name=l158 lab=vss}
T {two 1.41 um unit ends} 4440 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 200 0 0 {name=CW3
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 170 0 0 {name=l159 lab=upper3}
C {devices/lab_pin.sym} 4400 230 0 0 {name=l160 lab=vss}
T {two 1.41 um unit ends} 4440 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 300 0 0 {name=CW4
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 270 0 0 {name=l161 lab=upper4}
C {devices/lab_pin.sym} 4400 330 0 0 {name=l162 lab=vss}
T {two 1.41 um unit ends} 4440 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 400 0 0 {name=CW5
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 370 0 0 {name=l163 lab=upper5}
C {devices/lab_pin.sym} 4400 430 0 0 {name=l164 lab=vss}
T {two 1.41 um unit ends} 4440 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 500 0 0 {name=CW6
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 470 0 0 {name=l165 lab=upper6}
C {devices/lab_pin.sym} 4400 530 0 0 {name=l166 lab=vss}
T {two 1.41 um unit ends} 4440 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 600 0 0 {name=CW7
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 570 0 0 {name=l167 lab=upper7}
C {devices/lab_pin.sym} 4400 630 0 0 {name=l168 lab=vss}
T {two 1.41 um unit ends} 4440 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 700 0 0 {name=CW8
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 670 0 0 {name=l169 lab=upper8}
C {devices/lab_pin.sym} 4400 730 0 0 {name=l170 lab=vss}
T {two 1.41 um unit ends} 4440 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 800 0 0 {name=CW9
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 770 0 0 {name=l171 lab=upper9}
C {devices/lab_pin.sym} 4400 830 0 0 {name=l172 lab=vss}
T {two 1.41 um unit ends} 4440 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 900 0 0 {name=CW10
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 870 0 0 {name=l173 lab=upper10}
C {devices/lab_pin.sym} 4400 930 0 0 {name=l174 lab=vss}
T {two 1.41 um unit ends} 4440 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 1000 0 0 {name=CW11
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 970 0 0 {name=l175 lab=upper11}
C {devices/lab_pin.sym} 4400 1030 0 0 {name=l176 lab=vss}
T {two 1.41 um unit ends} 4440 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4400 1100 0 0 {name=CW12
m=1
value=16.5f}
C {devices/lab_pin.sym} 4400 1070 0 0 {name=l177 lab=upper12}
C {devices/lab_pin.sym} 4400 1130 0 0 {name=l178 lab=vss}
T {two 1.41 um unit ends} 4440 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 0 0 0 {name=CW13
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 -30 0 0 {name=l179 lab=upper13}
C {devices/lab_pin.sym} 4700 30 0 0 {name=l180 lab=vss}
T {two 1.41 um unit ends} 4740 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 100 0 0 {name=CW14
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 70 0 0 {name=l181 lab=upper14}
C {devices/lab_pin.sym} 4700 130 0 0 {name=l182 lab=vss}
T {two 1.41 um unit ends} 4740 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 200 0 0 {name=CW15
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 170 0 0 {name=l183 lab=lower1}
C {devices/lab_pin.sym} 4700 230 0 0 {name=l184 lab=vss}
T {two 1.41 um unit ends} 4740 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 300 0 0 {name=CW16
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 270 0 0 {name=l185 lab=lower2}
C {devices/lab_pin.sym} 4700 330 0 0 {name=l186 lab=vss}
T {two 1.41 um unit ends} 4740 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 400 0 0 {name=CW17
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 370 0 0 {name=l187 lab=lower3}
C {devices/lab_pin.sym} 4700 430 0 0 {name=l188 lab=vss}
T {two 1.41 um unit ends} 4740 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 500 0 0 {name=CW18
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 470 0 0 {name=l189 lab=lower4}
C {devices/lab_pin.sym} 4700 530 0 0 {name=l190 lab=vss}
T {two 1.41 um unit ends} 4740 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 600 0 0 {name=CW19
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 570 0 0 {name=l191 lab=lower5}
C {devices/lab_pin.sym} 4700 630 0 0 {name=l192 lab=vss}
T {two 1.41 um unit ends} 4740 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 700 0 0 {name=CW20
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 670 0 0 {name=l193 lab=lower6}
C {devices/lab_pin.sym} 4700 730 0 0 {name=l194 lab=vss}
T {two 1.41 um unit ends} 4740 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 800 0 0 {name=CW21
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 770 0 0 {name=l195 lab=lower7}
C {devices/lab_pin.sym} 4700 830 0 0 {name=l196 lab=vss}
T {two 1.41 um unit ends} 4740 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 900 0 0 {name=CW22
m=1
value=16.5f}
C {devices/lab_pin.sym} 4700 870 0 0 {name=l197 lab=lower8}
C {devices/lab_pin.sym} 4700 930 0 0 {name=l198 lab=vss}
T {two 1.41 um unit ends} 4740 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 1000 0 0 {name=CW23
m=1
value=13.4f}
C {devices/lab_pin.sym} 4700 970 0 0 {name=l199 lab=trim2_top}
C {devices/lab_pin.sym} 4700 1030 0 0 {name=l200 lab=vss}
T {a 1.41 um and a 5.73 um unit end} 4740 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 4700 1100 0 0 {name=CW24
m=1
value=10.3f}
C {devices/lab_pin.sym} 4700 1070 0 0 {name=l201 lab=trim2_1}
C {devices/lab_pin.sym} 4700 1130 0 0 {name=l202 lab=vss}
T {two 5.73 um unit ends} 4740 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 0 0 0 {name=CW25
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 -30 0 0 {name=l203 lab=trim2_2}
C {devices/lab_pin.sym} 5000 30 0 0 {name=l204 lab=vss}
T {two 5.73 um unit ends} 5040 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 100 0 0 {name=CW26
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 70 0 0 {name=l205 lab=trim2_3}
C {devices/lab_pin.sym} 5000 130 0 0 {name=l206 lab=vss}
T {two 5.73 um unit ends} 5040 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 200 0 0 {name=CW27
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 170 0 0 {name=l207 lab=trim2_4}
C {devices/lab_pin.sym} 5000 230 0 0 {name=l208 lab=vss}
T {two 5.73 um unit ends} 5040 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 300 0 0 {name=CW28
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 270 0 0 {name=l209 lab=trim2_5}
C {devices/lab_pin.sym} 5000 330 0 0 {name=l210 lab=vss}
T {two 5.73 um unit ends} 5040 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 400 0 0 {name=CW29
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 370 0 0 {name=l211 lab=trim2_6}
C {devices/lab_pin.sym} 5000 430 0 0 {name=l212 lab=vss}
T {two 5.73 um unit ends} 5040 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 500 0 0 {name=CW30
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 470 0 0 {name=l213 lab=trim2_7}
C {devices/lab_pin.sym} 5000 530 0 0 {name=l214 lab=vss}
T {two 5.73 um unit ends} 5040 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 600 0 0 {name=CW31
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 570 0 0 {name=l215 lab=trim1_1}
C {devices/lab_pin.sym} 5000 630 0 0 {name=l216 lab=vss}
T {two 5.73 um unit ends} 5040 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 700 0 0 {name=CW32
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 670 0 0 {name=l217 lab=trim1_2}
C {devices/lab_pin.sym} 5000 730 0 0 {name=l218 lab=vss}
T {two 5.73 um unit ends} 5040 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 800 0 0 {name=CW33
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 770 0 0 {name=l219 lab=trim1_3}
C {devices/lab_pin.sym} 5000 830 0 0 {name=l220 lab=vss}
T {two 5.73 um unit ends} 5040 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 900 0 0 {name=CW34
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 870 0 0 {name=l221 lab=trim0_1}
C {devices/lab_pin.sym} 5000 930 0 0 {name=l222 lab=vss}
T {two 5.73 um unit ends} 5040 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 1000 0 0 {name=CW35
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 970 0 0 {name=l223 lab=hyst_1}
C {devices/lab_pin.sym} 5000 1030 0 0 {name=l224 lab=vss}
T {two 5.73 um unit ends} 5040 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 5000 1100 0 0 {name=CW36
m=1
value=10.3f}
C {devices/lab_pin.sym} 5000 1070 0 0 {name=l225 lab=hyst_2}
C {devices/lab_pin.sym} 5000 1130 0 0 {name=l226 lab=vss}
T {two 5.73 um unit ends} 5040 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 0 0 0 {name=CW37
m=1
value=10.3f}
C {devices/lab_pin.sym} 5300 -30 0 0 {name=l227 lab=hyst_3}
C {devices/lab_pin.sym} 5300 30 0 0 {name=l228 lab=vss}
T {two 5.73 um unit ends} 5340 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 100 0 0 {name=CW38
m=1
value=10.3f}
C {devices/lab_pin.sym} 5300 70 0 0 {name=l229 lab=hyst_4}
C {devices/lab_pin.sym} 5300 130 0 0 {name=l230 lab=vss}
T {two 5.73 um unit ends} 5340 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 200 0 0 {name=CW39
m=1
value=10.3f}
C {devices/lab_pin.sym} 5300 170 0 0 {name=l231 lab=trim1_top}
C {devices/lab_pin.sym} 5300 230 0 0 {name=l232 lab=vss}
T {two 5.73 um unit ends} 5340 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 300 0 0 {name=CW40
m=1
value=10.3f}
C {devices/lab_pin.sym} 5300 270 0 0 {name=l233 lab=trim0_top}
C {devices/lab_pin.sym} 5300 330 0 0 {name=l234 lab=vss}
T {two 5.73 um unit ends} 5340 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 400 0 0 {name=CW41
m=1
value=10.3f}
C {devices/lab_pin.sym} 5300 370 0 0 {name=l235 lab=hyst_top}
C {devices/lab_pin.sym} 5300 430 0 0 {name=l236 lab=vss}
T {two 5.73 um unit ends} 5340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 300 0 0 {name=CKICK1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 270 0 0 {name=l_ckick1_top lab=hyst_top}
C {devices/lab_pin.sym} 3800 330 0 0 {name=l_ckick1_bottom lab=vss}
T {W=L=10, 0.2 pF, holds the gate kick of the hysteresis switch on this high-impedance node to tens of mV (estimate)} 3840 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 500 0 0 {name=CKICK2 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 470 0 0 {name=l_ckick2_top lab=trim2_top}
C {devices/lab_pin.sym} 3800 530 0 0 {name=l_ckick2_bottom lab=vss}
T {same at the top of the trim segments} 3840 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 3800 700 0 0 {name=RGATE
L=690
model=res_xhigh_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 3800 670 0 0 {name=l_rgate_top lab=hyst}
C {devices/lab_pin.sym} 3800 730 0 0 {name=l_rgate_bottom lab=hyst_gate}
C {devices/lab_pin.sym} 3780 700 0 0 {name=l_rgate_body lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3800 850 0 0 {name=CGATE model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3800 820 0 0 {name=l_cgate_top lab=hyst_gate}
C {devices/lab_pin.sym} 3800 880 0 0 {name=l_cgate_bottom lab=vss}
T {2 MOhm and 50 fF slow the hysteresis switch's gate to about 0.1 us. A nanosecond edge of rst at the release of reset sent the string into the resistor model's false solutions in seeded runs} 3840 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 5300 500 0 0 {name=CW42
m=1
value=16.5f}
C {devices/lab_pin.sym} 5300 470 0 0 {name=l237 lab=vtap}
C {devices/lab_pin.sym} 5300 530 0 0 {name=l238 lab=vss}
T {two 1.41 um unit ends} 5340 490 0 0 0.2 0.2 {}
T {string loads per node, from one drawn unit of each size extracted in Magic with its m1 pads and half a jumper at each end. The kit's model already puts the body's area capacitance (17.8 fF a 1.41 um unit, 29.2 fF a 5.73 um unit) at the two ends, so each end carries only what it lacks, the body's fringe and the pads: 8.2 fF a 1.41 um end, 5.2 fF a 5.73 um end. Nominal values, so they do not follow the capacitor corners} 4400 -200 0 0 0.2 0.2 {}
