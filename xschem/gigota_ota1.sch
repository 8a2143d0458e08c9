v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
gigota_ota1.sch      OTA1 cascoded input pair and loads
=======================================================} -1140 -720 0 0 0.3 0.3 {}
C {devices/ipin.sym} -1100 -560 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} -1100 -520 0 0 {name=p2 lab=INN}
C {devices/opin.sym} -1120 -480 0 0 {name=p3 lab=LP}
C {devices/opin.sym} -1120 -440 0 0 {name=p4 lab=LN}
C {devices/ipin.sym} -1100 -400 0 0 {name=p5 lab=TAILG}
C {devices/ipin.sym} -1100 -360 0 0 {name=p6 lab=TAILC}
C {devices/ipin.sym} -1100 -320 0 0 {name=p7 lab=PLOAD}
C {devices/ipin.sym} -1100 -280 0 0 {name=p8 lab=NBIAS}
C {devices/opin.sym} -1120 -240 0 0 {name=p11 lab=NCAS}
C {devices/iopin.sym} -1120 -200 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -1120 -160 0 0 {name=p10 lab=VSS}

T {cascode bias} -760 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=MPR L=4 W=64 nf=4 mult=1 ad=9.28 as=13.92 pd=65.16 ps=97.74 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -680 -430 -680 -470 {lab=VDD}
C {devices/lab_pin.sym} -680 -470 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -720 -400 -760 -400 {lab=PLOAD}
C {devices/lab_pin.sym} -760 -400 0 0 {name=l2 sig_type=std_logic lab=PLOAD}
N -680 -400 -650 -400 {lab=VDD}
C {devices/lab_pin.sym} -650 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {I_BE/8 into the cascode bias diode} -770 -445 0 1 0.2 0.2 {layer=4}
N -680 -370 -680 -300 {lab=NCAS}
N -680 -300 -680 -260 {lab=NCAS}
N -680 -260 -680 -230 {lab=NCAS}
C {devices/lab_pin.sym} -680 -300 0 1 {name=l4 sig_type=std_logic lab=NCAS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -200 0 0 {name=MR L=3 W=1.1 nf=1 mult=1 ad=0.319 as=0.319 pd=2.78 ps=2.78 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -720 -200 -740 -200 {lab=NCAS}
N -740 -200 -740 -260 {lab=NCAS}
N -740 -260 -680 -260 {lab=NCAS}
N -680 -200 -650 -200 {lab=VSS}
C {devices/lab_pin.sym} -650 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -680 -170 -680 -130 {lab=s1}
C {devices/lab_pin.sym} -680 -130 3 0 {name=l6 sig_type=std_logic lab=s1}
T {width sets the pairs' Vds, near vdsat at low I_BE and 85 C} -770 -165 0 1 0.2 0.2 {layer=4}

T {loads} 160 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPA L=2 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -430 20 -470 {lab=VDD}
C {devices/lab_pin.sym} 20 -470 1 0 {name=l7 sig_type=std_logic lab=VDD}
N -20 -400 -60 -400 {lab=PLOAD}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l8 sig_type=std_logic lab=PLOAD}
N 20 -400 50 -400 {lab=VDD}
C {devices/lab_pin.sym} 50 -400 0 1 {name=l9 sig_type=std_logic lab=VDD}
T {load on L, 0.375 I_BE, vdsat 0.19 V at 100 uA and 85 C} -70 -445 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 1 {name=MPB L=2 W=96 nf=8 mult=1 ad=13.92 as=17.4 pd=98.32 ps=122.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 380 -430 380 -470 {lab=VDD}
C {devices/lab_pin.sym} 380 -470 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 420 -400 460 -400 {lab=PLOAD}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l11 sig_type=std_logic lab=PLOAD}
N 380 -400 350 -400 {lab=VDD}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {load} 470 -445 0 0 0.2 0.2 {layer=4}
N 20 -370 20 -300 {lab=LP}
N 20 -300 20 -230 {lab=LP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l13 sig_type=std_logic lab=LP}
N 380 -370 380 -300 {lab=LN}
N 380 -300 380 -230 {lab=LN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l14 sig_type=std_logic lab=LN}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MCA L=0.5 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 -200 -60 -200 {lab=NCAS}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l15 sig_type=std_logic lab=NCAS}
N 20 -200 50 -200 {lab=VSS}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {drain cascode, keeps OTA1 conductance off L} -70 -245 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 1 {name=MCB L=0.5 W=30 nf=6 mult=1 ad=4.35 as=5.8 pd=31.74 ps=42.32 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -200 460 -200 {lab=NCAS}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l17 sig_type=std_logic lab=NCAS}
N 380 -200 350 -200 {lab=VSS}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {drain cascode} 470 -245 0 0 0.2 0.2 {layer=4}
N 20 -170 20 -100 {lab=xa}
N 20 -100 20 -30 {lab=xa}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l19 sig_type=std_logic lab=xa}
N 380 -170 380 -100 {lab=xb}
N 380 -100 380 -30 {lab=xb}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l20 sig_type=std_logic lab=xb}

T {pair drain feeds} -420 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -100 0 0 {name=MSA L=2 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -280 -130 -280 -170 {lab=VDD}
C {devices/lab_pin.sym} -280 -170 1 0 {name=l36 sig_type=std_logic lab=VDD}
N -320 -100 -360 -100 {lab=PLOAD}
C {devices/lab_pin.sym} -360 -100 0 0 {name=l37 sig_type=std_logic lab=PLOAD}
N -280 -100 -250 -100 {lab=VDD}
C {devices/lab_pin.sym} -250 -100 0 1 {name=l38 sig_type=std_logic lab=VDD}
N -280 -70 -280 -30 {lab=xa}
C {devices/lab_pin.sym} -280 -30 3 0 {name=l39 sig_type=std_logic lab=xa}
T {0.25 I_BE into the pair drain, 0.75 V of headroom below the cascode} -370 -145 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -100 0 1 {name=MSB L=2 W=64 nf=8 mult=1 ad=9.28 as=11.6 pd=66.32 ps=82.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 680 -130 680 -170 {lab=VDD}
C {devices/lab_pin.sym} 680 -170 1 0 {name=l40 sig_type=std_logic lab=VDD}
N 720 -100 760 -100 {lab=PLOAD}
C {devices/lab_pin.sym} 760 -100 0 1 {name=l41 sig_type=std_logic lab=PLOAD}
N 680 -100 650 -100 {lab=VDD}
C {devices/lab_pin.sym} 650 -100 0 0 {name=l42 sig_type=std_logic lab=VDD}
N 680 -70 680 -30 {lab=xb}
C {devices/lab_pin.sym} 680 -30 3 0 {name=l43 sig_type=std_logic lab=xb}
T {feed} 770 -145 0 0 0.2 0.2 {layer=4}

T {input pair} 140 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1A L=1 W=5.2 nf=2 mult=1 ad=0.754 as=1.508 pd=5.78 ps=11.56 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 0 -60 0 {lab=INP}
C {devices/lab_pin.sym} -60 0 0 0 {name=l21 sig_type=std_logic lab=INP}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {L=1 keeps the gm exponent near 0.5} -70 -45 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 1 {name=M1B L=1 W=5.2 nf=2 mult=1 ad=0.754 as=1.508 pd=5.78 ps=11.56 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 0 460 0 {lab=INN}
C {devices/lab_pin.sym} 460 0 0 1 {name=l23 sig_type=std_logic lab=INN}
N 380 0 350 0 {lab=VSS}
C {devices/lab_pin.sym} 350 0 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {Vov near 0.3 V at I_BE = 100 uA} 470 -45 0 0 0.2 0.2 {layer=4}
N 20 30 20 100 {lab=s1}
N 380 30 380 100 {lab=s1}
N 20 100 200 100 {lab=s1}
N 200 100 380 100 {lab=s1}
N 200 100 200 135 {lab=s1}
N 200 135 200 170 {lab=s1}
C {devices/lab_pin.sym} 200 135 0 1 {name=l25 sig_type=std_logic lab=s1}

T {tail} 300 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MTC L=0.5 W=440 nf=22 mult=1 ad=63.8 as=69.6 pd=446.38 ps=486.96 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 200 120 200 {lab=TAILC}
C {devices/lab_pin.sym} 120 200 0 0 {name=l26 sig_type=std_logic lab=TAILC}
N 200 200 230 200 {lab=VSS}
C {devices/lab_pin.sym} 230 200 0 1 {name=l27 sig_type=std_logic lab=VSS}
T {tail cascode, 8 times the tail W/L so the tail stays saturated at 10 uA} 110 155 0 1 0.2 0.2 {layer=4}
N 200 230 200 300 {lab=t1}
N 200 300 200 370 {lab=t1}
C {devices/lab_pin.sym} 200 300 0 1 {name=l28 sig_type=std_logic lab=t1}
C {sky130_fd_pr/nfet_01v8.sym} 180 400 0 0 {name=MTB L=1 W=55 nf=11 mult=1 ad=8.7 as=8.7 pd=63.48 ps=63.48 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 400 120 400 {lab=TAILG}
C {devices/lab_pin.sym} 120 400 0 0 {name=l29 sig_type=std_logic lab=TAILG}
N 200 400 230 400 {lab=VSS}
C {devices/lab_pin.sym} 230 400 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {tail, 11 units = 1.375 I_BE} 110 355 0 1 0.2 0.2 {layer=4}
N 200 430 200 470 {lab=VSS}
C {devices/lab_pin.sym} 200 470 3 0 {name=l31 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 0 {name=MTO L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 370 600 330 {lab=s1}
C {devices/lab_pin.sym} 600 330 1 0 {name=l32 sig_type=std_logic lab=s1}
N 560 400 520 400 {lab=NBIAS}
C {devices/lab_pin.sym} 520 400 0 0 {name=l33 sig_type=std_logic lab=NBIAS}
N 600 400 630 400 {lab=VSS}
C {devices/lab_pin.sym} 630 400 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 600 430 600 470 {lab=VSS}
C {devices/lab_pin.sym} 600 470 3 0 {name=l35 sig_type=std_logic lab=VSS}
T {fixed 2.2 uA flattens gmT at low I_BE} 670 355 0 0 0.2 0.2 {layer=4}
