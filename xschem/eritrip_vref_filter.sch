v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -140 0 0 {name=p3 lab=vref}
C {devices/ipin.sym} -400 -110 0 0 {name=p4 lab=uv_hold}
C {devices/opin.sym} -400 -80 0 0 {name=p5 lab=vref_f}
T {filter resistor, 16 units of 1.28 MOhm} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 0 0 0 {name=RF1
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l9 lab=vref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l10 lab=string1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=vss}
T {W=0.35 L=175, 1.28 MOhm unit. 20.5 MOhm with 5 pF gives about 100 us against the 30 us recovery of vref after a supply step. The narrowest unit takes the least area, because no DC current flows and matching does not matter} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 100 0 0 {name=RF2
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 70 0 0 {name=l12 lab=string1}
C {devices/lab_pin.sym} 0 130 0 0 {name=l13 lab=string2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 200 0 0 {name=RF3
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 170 0 0 {name=l15 lab=string2}
C {devices/lab_pin.sym} 0 230 0 0 {name=l16 lab=string3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 300 0 0 {name=RF4
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l18 lab=string3}
C {devices/lab_pin.sym} 0 330 0 0 {name=l19 lab=string4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 400 0 0 {name=RF5
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 370 0 0 {name=l21 lab=string4}
C {devices/lab_pin.sym} 0 430 0 0 {name=l22 lab=string5}
C {devices/lab_pin.sym} -20 400 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 500 0 0 {name=RF6
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 470 0 0 {name=l24 lab=string5}
C {devices/lab_pin.sym} 0 530 0 0 {name=l25 lab=string6}
C {devices/lab_pin.sym} -20 500 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 600 0 0 {name=RF7
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 570 0 0 {name=l27 lab=string6}
C {devices/lab_pin.sym} 0 630 0 0 {name=l28 lab=string7}
C {devices/lab_pin.sym} -20 600 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 700 0 0 {name=RF8
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 670 0 0 {name=l30 lab=string7}
C {devices/lab_pin.sym} 0 730 0 0 {name=l31 lab=string8}
C {devices/lab_pin.sym} -20 700 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 800 0 0 {name=RF9
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 770 0 0 {name=l33 lab=string8}
C {devices/lab_pin.sym} 0 830 0 0 {name=l34 lab=string9}
C {devices/lab_pin.sym} -20 800 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 900 0 0 {name=RF10
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l36 lab=string9}
C {devices/lab_pin.sym} 0 930 0 0 {name=l37 lab=string10}
C {devices/lab_pin.sym} -20 900 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1000 0 0 {name=RF11
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 970 0 0 {name=l39 lab=string10}
C {devices/lab_pin.sym} 0 1030 0 0 {name=l40 lab=string11}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1100 0 0 {name=RF12
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l42 lab=string11}
C {devices/lab_pin.sym} 0 1130 0 0 {name=l43 lab=string12}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1200 0 0 {name=RF13
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l45 lab=string12}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l46 lab=string13}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1300 0 0 {name=RF14
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1270 0 0 {name=l48 lab=string13}
C {devices/lab_pin.sym} 0 1330 0 0 {name=l49 lab=string14}
C {devices/lab_pin.sym} -20 1300 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1400 0 0 {name=RF15
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l51 lab=string14}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l52 lab=string15}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 1500 0 0 {name=RF16
L=175
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l54 lab=string15}
C {devices/lab_pin.sym} 0 1530 0 0 {name=l55 lab=vref_f}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l56 lab=vss}
T {filter capacitor, 4 units of 1.25 pF} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CF1 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l57 lab=vref_f}
C {devices/lab_pin.sym} 600 30 0 0 {name=l58 lab=vss}
T {W=L=25, 1.25 pF. Four units give 5 pF, which holds the input pair's kick on vref_f to 10 mV or less during a 1 us step from 1.98 V} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=CF2 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 70 0 0 {name=l59 lab=vref_f}
C {devices/lab_pin.sym} 600 130 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 200 0 0 {name=CF3 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 170 0 0 {name=l61 lab=vref_f}
C {devices/lab_pin.sym} 600 230 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 300 0 0 {name=CF4 model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 600 270 0 0 {name=l63 lab=vref_f}
C {devices/lab_pin.sym} 600 330 0 0 {name=l64 lab=vss}
T {bypass while uv_hold is high} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNS
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l65 lab=vref}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l66 lab=uv_hold}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l67 lab=vref_f}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l68 lab=vss}
T {W=1 L=0.15 lvt, conducts at 0.6 V from vdd = 1.0 V. Both ends sit at vref, so it leaks nothing when open} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MPS
L=0.35
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 0 {name=l69 lab=vref}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l70 lab=uv_hold_n}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l71 lab=vref_f}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l72 lab=vdd}
T {W=1 L=0.35 lvt, carries the switch at low vdd where the nfet is weak, and cancels part of its charge at turn-off} 1240 190 0 0 0.2 0.2 {}
T {switch gate inverter} 1160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 500 0 0 {name=MPI
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 470 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l74 lab=uv_hold}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l75 lab=uv_hold_n}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l76 lab=vdd}
T {W=0.42 L=0.5, long enough to keep its off-state leakage at ff 70 C in the pA range} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MNI
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 670 0 0 {name=l77 lab=uv_hold_n}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l78 lab=uv_hold}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l80 lab=vss}
T {W=0.42 L=0.5, like MPI} 1240 690 0 0 0.2 0.2 {}
T {wire loads} 1760 -120 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 0 0 0 {name=CW1
m=1
value=2f}
C {devices/lab_pin.sym} 1800 -30 0 0 {name=l81 lab=uv_hold_n}
C {devices/lab_pin.sym} 1800 30 0 0 {name=l82 lab=vss}
T {wire-load estimate} 1840 -10 0 0 0.2 0.2 {}
