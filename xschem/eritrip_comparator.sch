v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -220 0 0 {name=p3 lab=vbp}
C {ipin.sym} -400 -180 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 -140 0 0 {name=p5 lab=inn}
C {opin.sym} -400 -100 0 0 {name=p6 lab=good}
C {opin.sym} -400 -60 0 0 {name=p7 lab=bad}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=M5
W=40
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=M1
W=32
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=M2
W=32
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M3
W=2.85
L=19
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
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4
W=2.85
L=19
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -400 0 0 {name=M7
W=20
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M6
W=1.2
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1250 -400 0 0 {name=M9
W=4
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1250 -200 0 0 {name=M10
W=0.84
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M11
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1650 -200 0 0 {name=M8
W=0.42
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M16
W=0.42
L=8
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2100 -400 0 0 {name=M13
W=0.6
L=0.7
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
C {sky130_fd_pr/nfet_01v8.sym} 2100 -200 0 0 {name=M12
W=0.42
L=1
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 -400 0 0 {name=M15
W=1
L=1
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
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=M14
W=0.42
L=0.15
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
C {lab_pin.sym} 20 -370 0 0 {name=l1 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -430 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -170 0 0 {name=l5 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 -230 0 0 {name=l6 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -200 0 0 {name=l7 sig_type=std_logic lab=inn}
C {lab_pin.sym} 20 -200 0 0 {name=l8 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 -170 0 0 {name=l9 sig_type=std_logic lab=out1}
C {lab_pin.sym} 420 -230 0 0 {name=l10 sig_type=std_logic lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=l11 sig_type=std_logic lab=inp}
C {lab_pin.sym} 420 -200 0 0 {name=l12 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -30 0 0 {name=l17 sig_type=std_logic lab=out1}
C {lab_pin.sym} 420 30 0 0 {name=l18 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l19 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 420 0 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -370 0 0 {name=l21 sig_type=std_logic lab=out2}
C {lab_pin.sym} 820 -430 0 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 780 -400 0 0 {name=l23 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 820 -400 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 -30 0 0 {name=l25 sig_type=std_logic lab=out2}
C {lab_pin.sym} 820 30 0 0 {name=l26 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l27 sig_type=std_logic lab=out1}
C {lab_pin.sym} 820 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 650 -170 0 0 {name=l30 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1270 -370 0 0 {name=l31 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1270 -430 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1230 -400 0 0 {name=l33 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1270 -400 0 0 {name=l34 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1270 -230 0 0 {name=l35 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1270 -170 0 0 {name=l36 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1230 -200 0 0 {name=l37 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1270 -200 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1270 -30 0 0 {name=l39 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1270 30 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1230 0 0 0 {name=l41 sig_type=std_logic lab=stack}
C {lab_pin.sym} 1270 0 0 0 {name=l42 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -230 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1670 -170 0 0 {name=l44 sig_type=std_logic lab=out1}
C {lab_pin.sym} 1630 -200 0 0 {name=l45 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1670 -200 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1670 -30 0 0 {name=l47 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1670 30 0 0 {name=l48 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1630 0 0 0 {name=l49 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 1670 0 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2120 -370 0 0 {name=l51 sig_type=std_logic lab=bad}
C {lab_pin.sym} 2120 -430 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -400 0 0 {name=l53 sig_type=std_logic lab=out2}
C {lab_pin.sym} 2120 -400 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2120 -230 0 0 {name=l55 sig_type=std_logic lab=bad}
C {lab_pin.sym} 2120 -170 0 0 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -200 0 0 {name=l57 sig_type=std_logic lab=out2}
C {lab_pin.sym} 2120 -200 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2420 -370 0 0 {name=l59 sig_type=std_logic lab=good}
C {lab_pin.sym} 2420 -430 0 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2380 -400 0 0 {name=l61 sig_type=std_logic lab=bad}
C {lab_pin.sym} 2420 -400 0 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2420 -230 0 0 {name=l63 sig_type=std_logic lab=good}
C {lab_pin.sym} 2420 -170 0 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -200 0 0 {name=l65 sig_type=std_logic lab=bad}
C {lab_pin.sym} 2420 -200 0 0 {name=l66 sig_type=std_logic lab=vss}
T {tail 100 nA, ten vbp units merged} 60 -420 0 0 0.2 0.2 {}
T {W=32 L=8 keeps the pair share of offset sigma near 0.8 mV} 60 -220 0 0 0.2 0.2 {}
T {well on tail to keep supply off the inputs} 460 -220 0 0 0.2 0.2 {}
T {W=2.85 L=19 keeps the W/L of M6 at 54 um2 to cut the mirror's share of the offset, and L stays in the 8 to 20.2 um model bin} 60 -20 0 0 0.2 0.2 {}
T {50 nA, five vbp units merged} 860 -420 0 0 0.2 0.2 {}
T {(W/L)6/(W/L)4 = 2 (W/L)7/(W/L)5, so (W/L)6 = (W/L)4 at I7 = I5/2} 860 -20 0 0 0.2 0.2 {}
T {one vbp unit} 1310 -420 0 0 0.2 0.2 {}
T {W=0.84, twice M8, so the low clamp sits near 100 mV under M6 turn-on} 1310 -220 0 0 0.2 0.2 {}
T {M6 replica at 10 nA, W=0.42 puts it near the current density of M6} 1310 -20 0 0 0.2 0.2 {}
T {holds out1 near 100 mV below M6 turn-on} 1710 -220 0 0 0.2 0.2 {}
T {copy of M8 on the mirror side cancels its leakage at the trip point} 1710 -20 0 0 0.2 0.2 {}
T {W=0.6 L=0.7 puts the threshold near the out2 balance level, shorter L leaks at ff_hot} 2160 -420 0 0 0.2 0.2 {}
T {L=1 keeps lvt leakage low when good is low} 2460 -420 0 0 0.2 0.2 {}
T {Brown-out comparator} -400 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -200 0 0 {name=M17
W=0.42
L=8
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
C {lab_pin.sym} 2820 -230 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -170 0 0 {name=l102 sig_type=std_logic lab=level}
C {lab_pin.sym} 2780 -200 0 0 {name=l103 sig_type=std_logic lab=clamp}
C {lab_pin.sym} 2820 -200 0 0 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3200 -200 0 0 {name=M18
W=3
L=8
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
C {lab_pin.sym} 3220 -170 0 0 {name=l105 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 3220 -230 0 0 {name=l106 sig_type=std_logic lab=level}
C {lab_pin.sym} 3180 -200 0 0 {name=l107 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 3220 -200 0 0 {name=l108 sig_type=std_logic lab=level}
C {sky130_fd_pr/nfet_01v8.sym} 3600 -200 0 0 {name=M22
W=0.42
L=8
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
C {lab_pin.sym} 3620 -230 0 0 {name=l109 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 3620 -170 0 0 {name=l110 sig_type=std_logic lab=sink}
C {lab_pin.sym} 3580 -200 0 0 {name=l111 sig_type=std_logic lab=stack}
C {lab_pin.sym} 3620 -200 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M19
W=0.42
L=8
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
C {lab_pin.sym} 3620 -30 0 0 {name=l113 sig_type=std_logic lab=sink}
C {lab_pin.sym} 3620 30 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l115 sig_type=std_logic lab=stack}
C {lab_pin.sym} 3620 0 0 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4000 -200 0 0 {name=M20
W=0.42
L=8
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
C {lab_pin.sym} 4020 -170 0 0 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4020 -230 0 0 {name=l118 sig_type=std_logic lab=out1}
C {lab_pin.sym} 3980 -200 0 0 {name=l119 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 4020 -200 0 0 {name=l120 sig_type=std_logic lab=out1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4400 -200 0 0 {name=M21
W=0.44
L=8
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
C {lab_pin.sym} 4420 -170 0 0 {name=l121 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4420 -230 0 0 {name=l122 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 4380 -200 0 0 {name=l123 sig_type=std_logic lab=hgate}
C {lab_pin.sym} 4420 -200 0 0 {name=l124 sig_type=std_logic lab=mirror}
T {W=0.42, half of M10 at half its current, so level sits at the stack level} 2860 -220 0 0 0.2 0.2 {}
T {W=3, seven times M20, about 1.5 nA in M20 at the trip point} 3260 -220 0 0 0.2 0.2 {}
T {in series with M19, halves the bias current to about 5 nA} 3660 -220 0 0 0.2 0.2 {}
T {copy of M11, sinks about 5 nA with M22 above it} 3660 -20 0 0 0.2 0.2 {}
T {holds out1 near 100 mV above M6 turn-on when good is low} 4060 -220 0 0 0.2 0.2 {}
T {W=0.44, 5 % wider than M20. Its leakage also starves M3 and lifts the out2 balance level, and the extra width cancels that shift.} 4460 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4860 -200 0 0 {name=Cc model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {lab_pin.sym} 4860 -230 0 0 {name=l_cc_top lab=out1}
C {lab_pin.sym} 4860 -170 0 0 {name=l_cc_bottom lab=out2}
T {Miller capacitor at the smallest MIM size, because its Miller charge sets the decision time on a slow ramp} 4900 -220 0 0 0.2 0.2 {}
