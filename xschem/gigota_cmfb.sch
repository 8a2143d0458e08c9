v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
gigota_cmfb.sch      output common-mode feedback amplifier
=======================================================} -1140 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1120 -560 0 0 {name=p1 lab=OUTP}
C {devices/iopin.sym} -1120 -520 0 0 {name=p2 lab=OUTN}
C {devices/ipin.sym} -1100 -480 0 0 {name=p3 lab=VCM}
C {devices/opin.sym} -1120 -440 0 0 {name=p4 lab=CMS}
C {devices/ipin.sym} -1100 -400 0 0 {name=p5 lab=CMG}
C {devices/opin.sym} -1120 -360 0 0 {name=p6 lab=PCMFB}
C {devices/ipin.sym} -1100 -320 0 0 {name=p7 lab=NBIAS}
C {devices/iopin.sym} -1120 -280 0 0 {name=p8 lab=VDD}
C {devices/iopin.sym} -1120 -240 0 0 {name=p9 lab=VSS}

T {common-mode amplifier} -680 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -700 -400 0 1 {name=MAPA L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -720 -430 -720 -470 {lab=VDD}
C {devices/lab_pin.sym} -720 -470 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -720 -400 -750 -400 {lab=VDD}
C {devices/lab_pin.sym} -750 -400 0 0 {name=l2 sig_type=std_logic lab=VDD}
T {mirror, low Vdsat for headroom} -770 -445 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -400 -400 0 0 {name=MAPB L=2 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N -380 -430 -380 -470 {lab=VDD}
C {devices/lab_pin.sym} -380 -470 1 0 {name=l3 sig_type=std_logic lab=VDD}
N -380 -400 -350 -400 {lab=VDD}
C {devices/lab_pin.sym} -350 -400 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {mirror} -330 -445 0 0 0.2 0.2 {layer=4}
N -680 -400 -640 -400 {lab=ad}
N -640 -400 -420 -400 {lab=ad}
N -640 -400 -640 -330 {lab=ad}
N -640 -330 -720 -330 {lab=ad}
N -720 -370 -720 -330 {lab=ad}
N -720 -330 -720 -280 {lab=ad}
N -720 -280 -720 -230 {lab=ad}
C {devices/lab_pin.sym} -720 -280 0 0 {name=l5 sig_type=std_logic lab=ad}
N -380 -370 -380 -300 {lab=PCMFB}
N -380 -300 -380 -230 {lab=PCMFB}
C {devices/lab_pin.sym} -380 -300 0 1 {name=l6 sig_type=std_logic lab=PCMFB}

C {sky130_fd_pr/nfet_01v8_lvt.sym} -740 -200 0 0 {name=MAA L=4 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -760 -200 -800 -200 {lab=CMG}
C {devices/lab_pin.sym} -800 -200 0 0 {name=l7 sig_type=std_logic lab=CMG}
N -720 -200 -690 -200 {lab=VSS}
C {devices/lab_pin.sym} -690 -200 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {amplifier pair, 16 um2 for a 3 mV offset} -810 -245 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -360 -200 0 1 {name=MAB L=4 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -340 -200 -300 -200 {lab=VCM}
C {devices/lab_pin.sym} -300 -200 0 1 {name=l9 sig_type=std_logic lab=VCM}
N -380 -200 -410 -200 {lab=VSS}
C {devices/lab_pin.sym} -410 -200 0 0 {name=l10 sig_type=std_logic lab=VSS}
T {amplifier pair} -290 -245 0 0 0.2 0.2 {layer=4}
N -720 -170 -720 -100 {lab=as}
N -720 -100 -550 -100 {lab=as}
N -550 -100 -380 -100 {lab=as}
N -380 -100 -380 -170 {lab=as}
N -550 -100 -550 -65 {lab=as}
N -550 -65 -550 -30 {lab=as}
C {devices/lab_pin.sym} -550 -65 0 1 {name=l11 sig_type=std_logic lab=as}

C {sky130_fd_pr/nfet_01v8.sym} -570 0 0 0 {name=MAT L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -590 0 -630 0 {lab=NBIAS}
C {devices/lab_pin.sym} -630 0 0 0 {name=l12 sig_type=std_logic lab=NBIAS}
N -550 0 -520 0 {lab=VSS}
C {devices/lab_pin.sym} -520 0 0 1 {name=l13 sig_type=std_logic lab=VSS}
N -550 30 -550 70 {lab=VSS}
C {devices/lab_pin.sym} -550 70 3 0 {name=l14 sig_type=std_logic lab=VSS}
T {amplifier tail 2.4 uA, low gm for the crossover at 10 uA} -640 -45 0 1 0.2 0.2 {layer=4}

T {common-mode sense} -40 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 -400 2 1 {name=RA L=2190 model=res_high_po_0p35 spiceprefix=X mult=1}
N 0 -430 0 -470 {lab=OUTP}
C {devices/lab_pin.sym} 0 -470 1 0 {name=l15 sig_type=std_logic lab=OUTP}
N 0 -370 0 -330 {lab=CMS}
C {devices/lab_pin.sym} 0 -330 3 0 {name=l16 sig_type=std_logic lab=CMS}
N -20 -400 -50 -400 {lab=VSS}
C {devices/lab_pin.sym} -50 -400 0 0 {name=l17 sig_type=std_logic lab=VSS}
T {2 MOhm sense, sets R_out at low I_BE} 150 -405 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/res_high_po_0p35.sym} 500 -400 2 1 {name=RB L=2190 model=res_high_po_0p35 spiceprefix=X mult=1}
N 500 -430 500 -470 {lab=OUTN}
C {devices/lab_pin.sym} 500 -470 1 0 {name=l18 sig_type=std_logic lab=OUTN}
N 500 -370 500 -330 {lab=CMS}
C {devices/lab_pin.sym} 500 -330 3 0 {name=l19 sig_type=std_logic lab=CMS}
N 480 -400 450 -400 {lab=VSS}
C {devices/lab_pin.sym} 450 -400 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {2 MOhm sense} 650 -405 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CFA model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 0 -130 0 -170 {lab=OUTP}
C {devices/lab_pin.sym} 0 -170 1 0 {name=l21 sig_type=std_logic lab=OUTP}
N 0 -70 0 -30 {lab=CMS}
C {devices/lab_pin.sym} 0 -30 3 0 {name=l22 sig_type=std_logic lab=CMS}
T {98 fF, cancels the sense pole} 150 -105 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=CFB model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
N 500 -130 500 -170 {lab=OUTN}
C {devices/lab_pin.sym} 500 -170 1 0 {name=l23 sig_type=std_logic lab=OUTN}
N 500 -70 500 -30 {lab=CMS}
C {devices/lab_pin.sym} 500 -30 3 0 {name=l24 sig_type=std_logic lab=CMS}
T {98 fF} 650 -105 0 0 0.2 0.2 {layer=4}

T {compensation} -40 70 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 220 0 0 {name=CCA model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 0 190 0 150 {lab=PCMFB}
C {devices/lab_pin.sym} 0 150 1 0 {name=l25 sig_type=std_logic lab=PCMFB}
N 0 250 0 290 {lab=OUTP}
C {devices/lab_pin.sym} 0 290 3 0 {name=l26 sig_type=std_logic lab=OUTP}
T {Miller compensation, 1.15 pF, splits the poles at 10 uA} 150 215 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 220 0 0 {name=CCB model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
N 500 190 500 150 {lab=PCMFB}
C {devices/lab_pin.sym} 500 150 1 0 {name=l27 sig_type=std_logic lab=PCMFB}
N 500 250 500 290 {lab=OUTN}
C {devices/lab_pin.sym} 500 290 3 0 {name=l28 sig_type=std_logic lab=OUTN}
T {Miller compensation} 650 215 0 0 0.2 0.2 {layer=4}
