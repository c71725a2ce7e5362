v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -240 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} -400 -210 0 0 {name=p4 lab=good}
C {devices/ipin.sym} -400 -180 0 0 {name=p5 lab=bad}
C {devices/ipin.sym} -400 -150 0 0 {name=p6 lab=ready}
C {devices/opin.sym} -400 -120 0 0 {name=p7 lab=rst_n}
C {devices/opin.sym} -400 -90 0 0 {name=p8 lab=rst}
C {devices/opin.sym} -400 -60 0 0 {name=p9 lab=clear}
T {ramp charge and discharge} -40 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MPC1
L=8
W=4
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
C {devices/lab_pin.sym} 20 30 0 0 {name=l9 lab=stack1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l12 lab=vdd}
T {W=4 L=8 unit copy, four in series give about 2.5 nA} 40 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 100 0 0 {name=MPC2
L=8
W=4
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
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 lab=stack2}
C {devices/lab_pin.sym} -20 100 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 20 70 0 0 {name=l15 lab=stack1}
C {devices/lab_pin.sym} 20 100 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPC3
L=8
W=4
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
C {devices/lab_pin.sym} 20 230 0 0 {name=l17 lab=stack3}
C {devices/lab_pin.sym} -20 200 0 0 {name=l18 lab=vbp}
C {devices/lab_pin.sym} 20 170 0 0 {name=l19 lab=stack2}
C {devices/lab_pin.sym} 20 200 0 0 {name=l20 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 300 0 0 {name=MPC4
L=8
W=4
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
C {devices/lab_pin.sym} 20 330 0 0 {name=l21 lab=stack4}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l23 lab=stack3}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPSW
L=0.35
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
C {devices/lab_pin.sym} 20 430 0 0 {name=l25 lab=ramp}
C {devices/lab_pin.sym} -20 400 0 0 {name=l26 lab=charge_n}
C {devices/lab_pin.sym} 20 370 0 0 {name=l27 lab=stack4}
C {devices/lab_pin.sym} 20 400 0 0 {name=l28 lab=vdd}
T {W=0.42 L=0.35 switch, stops the charge while discharging} 40 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MNDIS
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 520 0 0 {name=l29 lab=ramp}
C {devices/lab_pin.sym} -20 550 0 0 {name=l30 lab=charge_n}
C {devices/lab_pin.sym} 20 580 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 550 0 0 {name=l32 lab=vss}
T {W=1 L=0.15, empties the ramp in a few ns} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MNBAD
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 670 0 0 {name=l33 lab=ramp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l34 lab=bad}
C {devices/lab_pin.sym} 20 730 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 700 0 0 {name=l36 lab=vss}
T {W=1 L=0.15, direct discharge on bad} 40 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 850 0 0 {name=CRAMP model=cap_mim_m3_1 W=25 L=25 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 820 0 0 {name=l37 lab=ramp}
C {devices/lab_pin.sym} 0 880 0 0 {name=l38 lab=vss}
T {W=L=25, 1.27 pF sets the release delay} 40 840 0 0 0.2 0.2 {}
T {charge enable} 560 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPEG
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 620 30 0 0 {name=l39 lab=charge_n}
C {devices/lab_pin.sym} 580 0 0 0 {name=l40 lab=good}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l42 lab=vdd}
T {W=0.84 L=0.35, because L=0.15 pfets leak 30 nA/um at ff 70 C} 640 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPER
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 620 130 0 0 {name=l43 lab=charge_n}
C {devices/lab_pin.sym} 580 100 0 0 {name=l44 lab=ready}
C {devices/lab_pin.sym} 620 70 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 620 100 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MNEG
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 620 170 0 0 {name=l47 lab=charge_n}
C {devices/lab_pin.sym} 580 200 0 0 {name=l48 lab=good}
C {devices/lab_pin.sym} 620 230 0 0 {name=l49 lab=enable_mid}
C {devices/lab_pin.sym} 620 200 0 0 {name=l50 lab=vss}
T {W=0.84 L=0.15 logic} 640 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MNER
L=0.15
W=0.84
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
C {devices/lab_pin.sym} 620 270 0 0 {name=l51 lab=enable_mid}
C {devices/lab_pin.sym} 580 300 0 0 {name=l52 lab=ready}
C {devices/lab_pin.sym} 620 330 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 620 300 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 450 0 0 {name=MPEI
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 620 480 0 0 {name=l55 lab=charge}
C {devices/lab_pin.sym} 580 450 0 0 {name=l56 lab=charge_n}
C {devices/lab_pin.sym} 620 420 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 620 450 0 0 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNEI
L=0.15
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
C {devices/lab_pin.sym} 620 520 0 0 {name=l59 lab=charge}
C {devices/lab_pin.sym} 580 550 0 0 {name=l60 lab=charge_n}
C {devices/lab_pin.sym} 620 580 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 620 550 0 0 {name=l62 lab=vss}
T {release trigger} 1160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPTG
L=0.35
W=4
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
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l300 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l301 lab=ramp}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l302 lab=starved}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l303 lab=vdd}
T {W=4 L=0.35, passes two units at 0.8 V and cuts the trigger supply once the ramp is high} 1240 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 100 0 0 {name=MPT1
L=8
W=4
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
C {devices/lab_pin.sym} 1220 70 0 0 {name=l304 lab=starved}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l305 lab=vbp}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l306 lab=trip_n}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l307 lab=vdd}
T {W=4 L=8 unit copies, two units starve the trigger} 1240 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MPT2
L=8
W=4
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
C {devices/lab_pin.sym} 1220 170 0 0 {name=l308 lab=starved}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l309 lab=vbp}
C {devices/lab_pin.sym} 1220 230 0 0 {name=l310 lab=trip_n}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l311 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 300 0 0 {name=MNT
L=0.5
W=4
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
C {devices/lab_pin.sym} 1220 270 0 0 {name=l312 lab=trip_n}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l313 lab=ramp}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l314 lab=trip_s}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l315 lab=vss}
T {W=4 L=0.5, degenerated by MNTD until the trip} 1240 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MNTD
L=0.5
W=4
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
C {devices/lab_pin.sym} 1220 370 0 0 {name=l316 lab=trip_s}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l317 lab=trip_s}
C {devices/lab_pin.sym} 1220 430 0 0 {name=l318 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l319 lab=vss}
T {W=4 L=0.5 diode, its drop is the hysteresis} 1240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MNTE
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
C {devices/lab_pin.sym} 1220 470 0 0 {name=l320 lab=trip_s}
C {devices/lab_pin.sym} 1180 500 0 0 {name=l321 lab=early}
C {devices/lab_pin.sym} 1220 530 0 0 {name=l322 lab=vss}
C {devices/lab_pin.sym} 1220 500 0 0 {name=l323 lab=vss}
T {W=0.42 L=0.5, shorts the diode when the comparator fires} 1240 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNTL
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
C {devices/lab_pin.sym} 1220 570 0 0 {name=l324 lab=trip_s}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l325 lab=low}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l327 lab=vss}
T {W=0.42 L=0.5, keeps it shorted while trip_n is low} 1240 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 700 0 0 {name=MPTR
L=0.35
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
C {devices/lab_pin.sym} 1220 670 0 0 {name=l328 lab=vdd}
C {devices/lab_pin.sym} 1180 700 0 0 {name=l329 lab=charge}
C {devices/lab_pin.sym} 1220 730 0 0 {name=l330 lab=trip_n}
C {devices/lab_pin.sym} 1220 700 0 0 {name=l331 lab=vdd}
T {W=0.42 L=0.35, rearms while discharging, also before the bias starts} 1240 690 0 0 0.2 0.2 {}
T {trip comparator} 1160 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 850 0 0 {name=MPS
L=8
W=4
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
C {devices/lab_pin.sym} 1220 820 0 0 {name=l332 lab=vdd}
C {devices/lab_pin.sym} 1180 850 0 0 {name=l333 lab=vbp}
C {devices/lab_pin.sym} 1220 880 0 0 {name=l334 lab=sense}
C {devices/lab_pin.sym} 1220 850 0 0 {name=l335 lab=vdd}
T {W=4 L=8 unit copy, reference of the comparator} 1240 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 950 0 0 {name=MNSA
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
C {devices/lab_pin.sym} 1220 920 0 0 {name=l336 lab=sense}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l337 lab=trip_n}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l338 lab=sense_bot}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l339 lab=vss}
T {W=0.42 L=0.5, arms the comparator while trip_n is high} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1050 0 0 {name=MNSR
L=0.5
W=8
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
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l340 lab=sense_bot}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l341 lab=ramp}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l342 lab=trip_s}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l343 lab=vss}
T {W=8 L=0.5 replica of MNT, fires at half the starving current of the trigger} 1240 1040 0 0 0.2 0.2 {}
T {state detectors} 1160 1130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 1200 0 0 {name=MPD
L=8
W=4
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
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l344 lab=vdd}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l345 lab=vbp}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l346 lab=aux}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l347 lab=vdd}
T {W=4 L=8 unit copy, starves both detectors} 1240 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1300 0 0 {name=MPE
L=0.35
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
C {devices/lab_pin.sym} 1220 1270 0 0 {name=l348 lab=aux}
C {devices/lab_pin.sym} 1180 1300 0 0 {name=l349 lab=sense}
C {devices/lab_pin.sym} 1220 1330 0 0 {name=l350 lab=early}
C {devices/lab_pin.sym} 1220 1300 0 0 {name=l351 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MNE
L=4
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
C {devices/lab_pin.sym} 1220 1370 0 0 {name=l352 lab=early}
C {devices/lab_pin.sym} 1180 1400 0 0 {name=l353 lab=sense}
C {devices/lab_pin.sym} 1220 1430 0 0 {name=l354 lab=vss}
C {devices/lab_pin.sym} 1220 1400 0 0 {name=l355 lab=vss}
T {W=0.42 L=4, early falls slowly, so MNTL takes over first} 1240 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MPL
L=0.35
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
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l356 lab=aux}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l357 lab=trip_n}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l358 lab=low}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l359 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MNL
L=1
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
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l360 lab=low}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l361 lab=trip_n}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l362 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l363 lab=vss}
T {W=0.42 L=1, low falls as soon as trip_n leaves vss} 1240 1590 0 0 0.2 0.2 {}
T {trigger output} 1160 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 1750 0 0 {name=MPTI
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 1720 0 0 {name=l364 lab=vdd}
C {devices/lab_pin.sym} 1180 1750 0 0 {name=l365 lab=trip_n}
C {devices/lab_pin.sym} 1220 1780 0 0 {name=l366 lab=delayed}
C {devices/lab_pin.sym} 1220 1750 0 0 {name=l367 lab=vdd}
T {W=0.42 L=1 hvt, turns off early while trip_n rises} 1240 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1850 0 0 {name=MNTI
L=8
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
C {devices/lab_pin.sym} 1220 1820 0 0 {name=l368 lab=delayed}
C {devices/lab_pin.sym} 1180 1850 0 0 {name=l369 lab=trip_n}
C {devices/lab_pin.sym} 1220 1880 0 0 {name=l370 lab=vss}
C {devices/lab_pin.sym} 1220 1850 0 0 {name=l371 lab=vss}
T {W=0.42 L=8, limits crossover at the lower threshold} 1240 1840 0 0 0.2 0.2 {}
T {reset NAND3} 1760 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MPNG
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1820 30 0 0 {name=l91 lab=gate_out}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l92 lab=good}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l94 lab=vdd}
T {W=0.84 L=0.35 logic} 1840 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MPNR
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1820 130 0 0 {name=l95 lab=gate_out}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l96 lab=ready}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l98 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MPND
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 1820 230 0 0 {name=l99 lab=gate_out}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l100 lab=delayed}
C {devices/lab_pin.sym} 1820 170 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 1820 200 0 0 {name=l102 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 350 0 0 {name=MNNG
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1820 320 0 0 {name=l103 lab=gate_out}
C {devices/lab_pin.sym} 1780 350 0 0 {name=l104 lab=good}
C {devices/lab_pin.sym} 1820 380 0 0 {name=l105 lab=gate_mid1}
C {devices/lab_pin.sym} 1820 350 0 0 {name=l106 lab=vss}
T {W=1.26 L=0.15, stack of three} 1840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 450 0 0 {name=MNNR
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1820 420 0 0 {name=l107 lab=gate_mid1}
C {devices/lab_pin.sym} 1780 450 0 0 {name=l108 lab=ready}
C {devices/lab_pin.sym} 1820 480 0 0 {name=l109 lab=gate_mid2}
C {devices/lab_pin.sym} 1820 450 0 0 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 550 0 0 {name=MNND
L=0.15
W=1.26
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
C {devices/lab_pin.sym} 1820 520 0 0 {name=l111 lab=gate_mid2}
C {devices/lab_pin.sym} 1780 550 0 0 {name=l112 lab=delayed}
C {devices/lab_pin.sym} 1820 580 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1820 550 0 0 {name=l114 lab=vss}
T {output buffer} 2360 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=MPB1
L=0.35
W=0.84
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
C {devices/lab_pin.sym} 2420 30 0 0 {name=l115 lab=buffer1}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l116 lab=gate_out}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l118 lab=vdd}
T {W=0.84 L=0.35 logic} 2440 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNB1
L=0.15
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
C {devices/lab_pin.sym} 2420 70 0 0 {name=l119 lab=buffer1}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l120 lab=gate_out}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l122 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 250 0 0 {name=MPB2
L=0.35
W=2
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
C {devices/lab_pin.sym} 2420 280 0 0 {name=l123 lab=rst}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l124 lab=buffer1}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l126 lab=vdd}
T {W=2 L=0.35, drives the last stage and the divider} 2440 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 350 0 0 {name=MNB2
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2420 320 0 0 {name=l127 lab=rst}
C {devices/lab_pin.sym} 2380 350 0 0 {name=l128 lab=buffer1}
C {devices/lab_pin.sym} 2420 380 0 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2420 350 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MPB3
L=0.35
W=4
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
C {devices/lab_pin.sym} 2420 530 0 0 {name=l131 lab=rst_n}
C {devices/lab_pin.sym} 2380 500 0 0 {name=l132 lab=rst}
C {devices/lab_pin.sym} 2420 470 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 2420 500 0 0 {name=l134 lab=vdd}
T {W=4 L=0.35, 1 pF load rises in about 10 ns} 2440 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 600 0 0 {name=MNB3
L=0.15
W=2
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
C {devices/lab_pin.sym} 2420 570 0 0 {name=l135 lab=rst_n}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l136 lab=rst}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l137 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l138 lab=vss}
T {W=2 L=0.15, holds rst_n low from 1.0 V} 2440 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 0 0 0 {name=CW1
m=1
value=2f}
C {devices/lab_pin.sym} 3000 -30 0 0 {name=l139 lab=stack1}
C {devices/lab_pin.sym} 3000 30 0 0 {name=l140 lab=vss}
T {wire-load estimate} 3040 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 100 0 0 {name=CW2
m=1
value=2f}
C {devices/lab_pin.sym} 3000 70 0 0 {name=l141 lab=stack2}
C {devices/lab_pin.sym} 3000 130 0 0 {name=l142 lab=vss}
T {wire-load estimate} 3040 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 200 0 0 {name=CW3
m=1
value=2f}
C {devices/lab_pin.sym} 3000 170 0 0 {name=l143 lab=stack3}
C {devices/lab_pin.sym} 3000 230 0 0 {name=l144 lab=vss}
T {wire-load estimate} 3040 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 300 0 0 {name=CW4
m=1
value=2f}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l145 lab=stack4}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l146 lab=vss}
T {wire-load estimate} 3040 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 400 0 0 {name=CW5
m=1
value=2f}
C {devices/lab_pin.sym} 3000 370 0 0 {name=l147 lab=ramp}
C {devices/lab_pin.sym} 3000 430 0 0 {name=l148 lab=vss}
T {wire-load estimate} 3040 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 500 0 0 {name=CW6
m=1
value=2f}
C {devices/lab_pin.sym} 3000 470 0 0 {name=l149 lab=charge_n}
C {devices/lab_pin.sym} 3000 530 0 0 {name=l150 lab=vss}
T {wire-load estimate} 3040 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 600 0 0 {name=CW7
m=1
value=2f}
C {devices/lab_pin.sym} 3000 570 0 0 {name=l151 lab=enable_mid}
C {devices/lab_pin.sym} 3000 630 0 0 {name=l152 lab=vss}
T {wire-load estimate} 3040 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 700 0 0 {name=CW8
m=1
value=2f}
C {devices/lab_pin.sym} 3000 670 0 0 {name=l153 lab=charge}
C {devices/lab_pin.sym} 3000 730 0 0 {name=l154 lab=vss}
T {wire-load estimate} 3040 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 800 0 0 {name=CW9
m=1
value=2f}
C {devices/lab_pin.sym} 3000 770 0 0 {name=l155 lab=starved}
C {devices/lab_pin.sym} 3000 830 0 0 {name=l156 lab=vss}
T {wire-load estimate} 3040 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 900 0 0 {name=CW10
m=1
value=2f}
C {devices/lab_pin.sym} 3000 870 0 0 {name=l157 lab=sense}
C {devices/lab_pin.sym} 3000 930 0 0 {name=l158 lab=vss}
T {wire-load estimate} 3040 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1000 0 0 {name=CW11
m=1
value=2f}
C {devices/lab_pin.sym} 3000 970 0 0 {name=l159 lab=delayed}
C {devices/lab_pin.sym} 3000 1030 0 0 {name=l160 lab=vss}
T {wire-load estimate} 3040 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 1100 0 0 {name=CW12
m=1
value=2f}
C {devices/lab_pin.sym} 3000 1070 0 0 {name=l161 lab=gate_out}
C {devices/lab_pin.sym} 3000 1130 0 0 {name=l162 lab=vss}
T {wire-load estimate} 3040 1090 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 0 0 0 {name=CW13
m=1
value=2f}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l163 lab=gate_mid1}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l164 lab=vss}
T {wire-load estimate} 3340 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 100 0 0 {name=CW14
m=1
value=2f}
C {devices/lab_pin.sym} 3300 70 0 0 {name=l165 lab=gate_mid2}
C {devices/lab_pin.sym} 3300 130 0 0 {name=l166 lab=vss}
T {wire-load estimate} 3340 90 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 200 0 0 {name=CW15
m=1
value=2f}
C {devices/lab_pin.sym} 3300 170 0 0 {name=l167 lab=buffer1}
C {devices/lab_pin.sym} 3300 230 0 0 {name=l168 lab=vss}
T {wire-load estimate} 3340 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 300 0 0 {name=CW16
m=1
value=2f}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l169 lab=trip_n}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l170 lab=vss}
T {wire-load estimate} 3340 290 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 400 0 0 {name=CW17
m=1
value=2f}
C {devices/lab_pin.sym} 3300 370 0 0 {name=l171 lab=trip_s}
C {devices/lab_pin.sym} 3300 430 0 0 {name=l172 lab=vss}
T {wire-load estimate} 3340 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 500 0 0 {name=CW18
m=1
value=2f}
C {devices/lab_pin.sym} 3300 470 0 0 {name=l173 lab=sense_bot}
C {devices/lab_pin.sym} 3300 530 0 0 {name=l174 lab=vss}
T {wire-load estimate} 3340 490 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 600 0 0 {name=CW19
m=1
value=2f}
C {devices/lab_pin.sym} 3300 570 0 0 {name=l175 lab=aux}
C {devices/lab_pin.sym} 3300 630 0 0 {name=l176 lab=vss}
T {wire-load estimate} 3340 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 700 0 0 {name=CW20
m=1
value=2f}
C {devices/lab_pin.sym} 3300 670 0 0 {name=l177 lab=early}
C {devices/lab_pin.sym} 3300 730 0 0 {name=l178 lab=vss}
T {wire-load estimate} 3340 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 800 0 0 {name=CW21
m=1
value=2f}
C {devices/lab_pin.sym} 3300 770 0 0 {name=l179 lab=low}
C {devices/lab_pin.sym} 3300 830 0 0 {name=l180 lab=vss}
T {wire-load estimate} 3340 790 0 0 0.2 0.2 {}
T {supply collapse detector} 1760 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 900 0 0 {name=MPMEM
L=0.5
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
C {devices/lab_pin.sym} 1820 930 0 0 {name=l181 lab=mem}
C {devices/lab_pin.sym} 1780 900 0 0 {name=l182 lab=mem}
C {devices/lab_pin.sym} 1820 870 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1820 900 0 0 {name=l184 lab=mem}
T {W=1 L=0.5 lvt diode, n-well on mem so that mem keeps its charge when vdd collapses} 1840 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1050 0 0 {name=CMEM model=cap_mim_m3_1 W=12 L=12 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1020 0 0 {name=l185 lab=mem}
C {devices/lab_pin.sym} 1800 1080 0 0 {name=l186 lab=vss}
T {W=L=12, 0.3 pF, keeps the supply's recent level and lifts clear and its 0.1 pF of wiring} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MPFIRE
L=0.5
W=2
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
C {devices/lab_pin.sym} 1820 1230 0 0 {name=l187 lab=clear}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l188 lab=vdd}
C {devices/lab_pin.sym} 1820 1170 0 0 {name=l189 lab=mem}
C {devices/lab_pin.sym} 1820 1200 0 0 {name=l190 lab=mem}
T {W=2 L=0.5, conducts once vdd is about half of mem} 1840 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1300 0 0 {name=MNFIRE
L=4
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
C {devices/lab_pin.sym} 1820 1270 0 0 {name=l191 lab=clear}
C {devices/lab_pin.sym} 1780 1300 0 0 {name=l192 lab=vdd}
C {devices/lab_pin.sym} 1820 1330 0 0 {name=l193 lab=vss}
C {devices/lab_pin.sym} 1820 1300 0 0 {name=l194 lab=vss}
T {W=0.42 L=4, holds clear at vss while vdd is up, weak enough to lose below 0.7 V} 1840 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1400 0 0 {name=MNCLR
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
C {devices/lab_pin.sym} 1820 1370 0 0 {name=l195 lab=ramp}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l196 lab=clear}
C {devices/lab_pin.sym} 1820 1430 0 0 {name=l197 lab=vss}
C {devices/lab_pin.sym} 1820 1400 0 0 {name=l198 lab=vss}
T {W=0.42 L=0.5, empties the ramp on clear, its leakage far below the charge current} 1840 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 900 0 0 {name=CW22
m=1
value=2f}
C {devices/lab_pin.sym} 3300 870 0 0 {name=l199 lab=mem}
C {devices/lab_pin.sym} 3300 930 0 0 {name=l200 lab=vss}
T {wire-load estimate} 3340 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 3300 1000 0 0 {name=CW23
m=1
value=2f}
C {devices/lab_pin.sym} 3300 970 0 0 {name=l201 lab=clear}
C {devices/lab_pin.sym} 3300 1030 0 0 {name=l202 lab=vss}
T {wire-load estimate} 3340 990 0 0 0.2 0.2 {}
