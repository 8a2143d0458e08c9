v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
gigota_ota2.sch      OTA2 diode pair with common-mode loop
=======================================================} -1540 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1520 -560 0 0 {name=p1 lab=LP}
C {devices/iopin.sym} -1520 -520 0 0 {name=p2 lab=LN}
C {devices/iopin.sym} -1520 -480 0 0 {name=p3 lab=TAIL}
C {devices/ipin.sym} -1500 -440 0 0 {name=p4 lab=VCM}
C {devices/opin.sym} -1520 -400 0 0 {name=p5 lab=LCMS}
C {devices/ipin.sym} -1500 -360 0 0 {name=p6 lab=LCMG}
C {devices/ipin.sym} -1500 -320 0 0 {name=p7 lab=NBIAS}
C {devices/iopin.sym} -1520 -280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1520 -240 0 0 {name=p9 lab=VSS}

T {common-mode amplifier} -980 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -400 0 1 {name=MAPA L=2 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -1020 -430 -1020 -470 {lab=VDD}
C {devices/lab_pin.sym} -1020 -470 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -1020 -400 -1050 -400 {lab=VDD}
C {devices/lab_pin.sym} -1050 -400 0 0 {name=l2 sig_type=std_logic lab=VDD}
T {mirror, 4/2: its area sets L's CM offset} -1070 -445 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 0 {name=MAPB L=2 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -680 -430 -680 -470 {lab=VDD}
C {devices/lab_pin.sym} -680 -470 1 0 {name=l3 sig_type=std_logic lab=VDD}
N -680 -400 -650 -400 {lab=VDD}
C {devices/lab_pin.sym} -650 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror, 4/2 (as MAPA)} -630 -445 0 0 0.2 0.2 {layer=4}
N -980 -400 -940 -400 {lab=ad}
N -940 -400 -720 -400 {lab=ad}
N -940 -400 -940 -330 {lab=ad}
N -940 -330 -1020 -330 {lab=ad}
N -1020 -370 -1020 -330 {lab=ad}
N -1020 -330 -1020 -280 {lab=ad}
N -1020 -280 -1020 -230 {lab=ad}
C {devices/lab_pin.sym} -1020 -280 0 0 {name=l5 sig_type=std_logic lab=ad}
N -680 -370 -680 -300 {lab=PL}
N -680 -300 -680 -230 {lab=PL}
C {devices/lab_pin.sym} -680 -300 0 1 {name=l6 sig_type=std_logic lab=PL}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -1040 -200 0 0 {name=MAA L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -1060 -200 -1100 -200 {lab=LCMG}
C {devices/lab_pin.sym} -1100 -200 0 0 {name=l7 sig_type=std_logic lab=LCMG}
N -1020 -200 -990 -200 {lab=VSS}
C {devices/lab_pin.sym} -990 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {amplifier pair, long and narrow for low gm} -1110 -245 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -660 -200 0 1 {name=MAB L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -640 -200 -600 -200 {lab=VCM}
C {devices/lab_pin.sym} -600 -200 0 1 {name=l9 sig_type=std_logic lab=VCM}
N -680 -200 -710 -200 {lab=VSS}
C {devices/lab_pin.sym} -710 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {amplifier pair} -590 -245 0 0 0.2 0.2 {layer=4}
N -1020 -170 -1020 -100 {lab=as}
N -1020 -100 -850 -100 {lab=as}
N -850 -100 -680 -100 {lab=as}
N -680 -100 -680 -170 {lab=as}
N -850 -100 -850 -65 {lab=as}
N -850 -65 -850 -30 {lab=as}
C {devices/lab_pin.sym} -850 -65 0 1 {name=l11 sig_type=std_logic lab=as}

C {sky130_fd_pr/nfet_01v8.sym} -870 0 0 0 {name=MAT L=2 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -890 0 -930 0 {lab=NBIAS}
C {devices/lab_pin.sym} -930 0 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
N -850 0 -820 0 {lab=VSS}
C {devices/lab_pin.sym} -820 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
N -850 30 -850 70 {lab=VSS}
C {devices/lab_pin.sym} -850 70 3 0 {name=l14 sig_type=std_logic lab=VSS}
T {amplifier tail 1.7 uA, sets the loop crossover} -940 -45 0 1 0.2 0.2 {layer=4}

T {diode pair and loads} 120 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPA L=2 W=51.2 nf=8 mult=1 ad=7.424 as=9.28 pd=53.52 ps=66.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -430 20 -470 {lab=VDD}
C {devices/lab_pin.sym} 20 -470 1 0 {name=l15 sig_type=std_logic lab=VDD}
N -20 -400 -60 -400 {lab=PL}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l16 sig_type=std_logic lab=PL}
N 20 -400 50 -400 {lab=VDD}
C {devices/lab_pin.sym} 50 -400 0 1 {name=l17 sig_type=std_logic lab=VDD}
T {load I_B2/2, gate from the CM amplifier} -70 -445 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 1 {name=MPB L=2 W=51.2 nf=8 mult=1 ad=7.424 as=9.28 pd=53.52 ps=66.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 380 -430 380 -470 {lab=VDD}
C {devices/lab_pin.sym} 380 -470 1 0 {name=l18 sig_type=std_logic lab=VDD}
N 420 -400 460 -400 {lab=PL}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l19 sig_type=std_logic lab=PL}
N 380 -400 350 -400 {lab=VDD}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {load} 470 -445 0 0 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=M2A L=2.5 W=6.2 nf=2 mult=1 ad=0.899 as=1.798 pd=6.78 ps=13.56 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 -200 -40 -200 {lab=LP}
N -40 -200 -40 -260 {lab=LP}
N -40 -260 20 -260 {lab=LP}
N 20 -370 20 -300 {lab=LP}
N 20 -300 20 -260 {lab=LP}
N 20 -260 20 -230 {lab=LP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l21 sig_type=std_logic lab=LP}
N 20 -200 50 -200 {lab=VSS}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {6.2/2.5: long, so gm2 keeps its square law over the trim} -70 -245 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 1 {name=M2B L=2.5 W=6.2 nf=2 mult=1 ad=0.899 as=1.798 pd=6.78 ps=13.56 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -200 440 -200 {lab=LN}
N 440 -200 440 -260 {lab=LN}
N 440 -260 380 -260 {lab=LN}
N 380 -370 380 -300 {lab=LN}
N 380 -300 380 -260 {lab=LN}
N 380 -260 380 -230 {lab=LN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l23 sig_type=std_logic lab=LN}
N 380 -200 350 -200 {lab=VSS}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {diode pair, 1/gm2} 470 -245 0 0 0.2 0.2 {layer=4}
N 20 -170 20 -100 {lab=TAIL}
N 20 -100 200 -100 {lab=TAIL}
N 200 -100 380 -100 {lab=TAIL}
N 380 -100 380 -170 {lab=TAIL}
N 200 -100 200 -60 {lab=TAIL}
C {devices/lab_pin.sym} 200 -60 3 0 {name=l25 sig_type=std_logic lab=TAIL}

T {common-mode sense} 760 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 800 -400 2 1 {name=RA L=215 model=res_high_po_0p35 spiceprefix=X mult=1}
N 800 -430 800 -470 {lab=LP}
C {devices/lab_pin.sym} 800 -470 1 0 {name=l26 sig_type=std_logic lab=LP}
N 800 -370 800 -330 {lab=LCMS}
C {devices/lab_pin.sym} 800 -330 3 0 {name=l27 sig_type=std_logic lab=LCMS}
N 780 -400 750 -400 {lab=VSS}
C {devices/lab_pin.sym} 750 -400 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {200 kOhm sense, 5 uS on L} 950 -405 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 1300 -400 2 1 {name=RB L=215 model=res_high_po_0p35 spiceprefix=X mult=1}
N 1300 -430 1300 -470 {lab=LN}
C {devices/lab_pin.sym} 1300 -470 1 0 {name=l29 sig_type=std_logic lab=LN}
N 1300 -370 1300 -330 {lab=LCMS}
C {devices/lab_pin.sym} 1300 -330 3 0 {name=l30 sig_type=std_logic lab=LCMS}
N 1280 -400 1250 -400 {lab=VSS}
C {devices/lab_pin.sym} 1250 -400 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {200 kOhm sense} 1450 -405 0 0 0.2 0.2 {layer=4}

T {compensation} 760 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 220 0 0 {name=CCA model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 800 190 800 150 {lab=PL}
C {devices/lab_pin.sym} 800 150 1 0 {name=l36 sig_type=std_logic lab=PL}
N 800 250 800 290 {lab=LCMS}
C {devices/lab_pin.sym} 800 290 3 0 {name=l37 sig_type=std_logic lab=LCMS}
T {compensation to the sense node, 128 fF each: common mode only, so L carries no Miller load} 950 215 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 220 0 0 {name=CCB model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
N 1300 190 1300 150 {lab=PL}
C {devices/lab_pin.sym} 1300 150 1 0 {name=l38 sig_type=std_logic lab=PL}
N 1300 250 1300 290 {lab=LCMS}
C {devices/lab_pin.sym} 1300 290 3 0 {name=l39 sig_type=std_logic lab=LCMS}
T {compensation} 1450 215 0 0 0.2 0.2 {layer=4}
