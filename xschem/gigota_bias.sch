v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
gigota_bias.sch      I_BE input mirror and bias voltages
=======================================================} -740 -720 0 0 0.3 0.3 {}
C {devices/iopin.sym} -720 -560 0 0 {name=p1 lab=IBE}
C {devices/ipin.sym} -700 -520 0 0 {name=p2 lab=NREF}
C {devices/opin.sym} -720 -480 0 0 {name=p3 lab=TAILG}
C {devices/opin.sym} -720 -440 0 0 {name=p4 lab=PLOAD}
C {devices/opin.sym} -720 -400 0 0 {name=p5 lab=NBIAS}
C {devices/iopin.sym} -720 -360 0 0 {name=p6 lab=VDD}
C {devices/iopin.sym} -720 -320 0 0 {name=p7 lab=VSS}

T {I_BE input and load bias copy} 40 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 20 -400 2 1 {name=RB L=3.5 model=res_high_po_1p41 spiceprefix=X mult=1}
N 20 -430 20 -470 {lab=IBE}
C {devices/lab_pin.sym} 20 -470 1 0 {name=l1 sig_type=std_logic lab=IBE}
N 0 -400 -30 -400 {lab=VSS}
C {devices/lab_pin.sym} -30 -400 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {self-biased cascode, IBE pin is the cascode gate} -50 -445 0 1 0.2 0.2 {layer=4}
N 20 -370 20 -300 {lab=TAILG}
N 20 -300 20 -230 {lab=TAILG}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l3 sig_type=std_logic lab=TAILG}

C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=MCI L=0.5 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 -200 -60 -200 {lab=IBE}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l4 sig_type=std_logic lab=IBE}
N 20 -200 50 -200 {lab=VSS}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {input cascode, 8 times the input W/L: its lower VGS keeps the mirror saturated at 10 uA} -70 -245 0 1 0.2 0.2 {layer=4}
N 20 -170 20 -100 {lab=yi}
N 20 -100 20 -30 {lab=yi}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l6 sig_type=std_logic lab=yi}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MBI L=1 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -20 0 -60 0 {lab=TAILG}
C {devices/lab_pin.sym} -60 0 0 0 {name=l7 sig_type=std_logic lab=TAILG}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
N 20 30 20 70 {lab=VSS}
C {devices/lab_pin.sym} 20 70 3 0 {name=l9 sig_type=std_logic lab=VSS}
T {input, 8 units of 12.5 uA at I_BE = 100 uA} -70 -45 0 1 0.2 0.2 {layer=4}

C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 1 {name=MPD L=2 W=256 nf=16 mult=1 ad=37.12 as=41.76 pd=260.64 ps=293.22 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 380 -430 380 -470 {lab=VDD}
C {devices/lab_pin.sym} 380 -470 1 0 {name=l10 sig_type=std_logic lab=VDD}
N 380 -400 350 -400 {lab=VDD}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l11 sig_type=std_logic lab=VDD}
T {load bias diode, I_BE} 470 -445 0 0 0.2 0.2 {layer=4}
N 420 -400 440 -400 {lab=PLOAD}
N 440 -400 440 -340 {lab=PLOAD}
N 440 -340 380 -340 {lab=PLOAD}
N 380 -370 380 -340 {lab=PLOAD}
N 380 -340 380 -290 {lab=PLOAD}
N 380 -290 380 -230 {lab=PLOAD}
C {devices/lab_pin.sym} 380 -290 0 0 {name=l12 sig_type=std_logic lab=PLOAD}

C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 1 {name=MCP L=0.5 W=320 nf=16 mult=1 ad=46.4 as=52.2 pd=324.64 ps=365.22 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 -200 460 -200 {lab=IBE}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l13 sig_type=std_logic lab=IBE}
N 380 -200 350 -200 {lab=VSS}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l14 sig_type=std_logic lab=VSS}
T {copy of I_BE for the load bias} 470 -245 0 0 0.2 0.2 {layer=4}
N 380 -170 380 -100 {lab=yp}
N 380 -100 380 -30 {lab=yp}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l15 sig_type=std_logic lab=yp}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 1 {name=MBP L=1 W=40 nf=8 mult=1 ad=5.8 as=7.25 pd=42.32 ps=52.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 420 0 460 0 {lab=TAILG}
C {devices/lab_pin.sym} 460 0 0 1 {name=l16 sig_type=std_logic lab=TAILG}
N 380 0 350 0 {lab=VSS}
C {devices/lab_pin.sym} 350 0 0 0 {name=l17 sig_type=std_logic lab=VSS}
N 380 30 380 70 {lab=VSS}
C {devices/lab_pin.sym} 380 70 3 0 {name=l18 sig_type=std_logic lab=VSS}
T {copy of I_BE} 470 -45 0 0 0.2 0.2 {layer=4}

T {amplifier bias} 980 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 940 -400 0 1 {name=MPB L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 920 -430 920 -470 {lab=VDD}
C {devices/lab_pin.sym} 920 -470 1 0 {name=l19 sig_type=std_logic lab=VDD}
N 920 -400 890 -400 {lab=VDD}
C {devices/lab_pin.sym} 890 -400 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {mirror} 870 -445 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -400 0 0 {name=MPN L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1220 -430 1220 -470 {lab=VDD}
C {devices/lab_pin.sym} 1220 -470 1 0 {name=l21 sig_type=std_logic lab=VDD}
N 1220 -400 1250 -400 {lab=VDD}
C {devices/lab_pin.sym} 1250 -400 0 1 {name=l22 sig_type=std_logic lab=VDD}
T {mirror} 1270 -445 0 0 0.2 0.2 {layer=4}
N 960 -400 1000 -400 {lab=pb}
N 1000 -400 1180 -400 {lab=pb}
N 1000 -400 1000 -330 {lab=pb}
N 1000 -330 920 -330 {lab=pb}
N 920 -370 920 -330 {lab=pb}
N 920 -330 920 -180 {lab=pb}
N 920 -180 920 -30 {lab=pb}
C {devices/lab_pin.sym} 920 -180 0 0 {name=l23 sig_type=std_logic lab=pb}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNR L=16 W=48 nf=6 mult=1 ad=6.96 as=9.28 pd=49.74 ps=66.32 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 880 0 840 0 {lab=NREF}
C {devices/lab_pin.sym} 840 0 0 0 {name=l24 sig_type=std_logic lab=NREF}
N 920 0 950 0 {lab=VSS}
C {devices/lab_pin.sym} 950 0 0 1 {name=l25 sig_type=std_logic lab=VSS}
N 920 30 920 70 {lab=VSS}
C {devices/lab_pin.sym} 920 70 3 0 {name=l26 sig_type=std_logic lab=VSS}
T {6 trim units, 10 uA} 830 -45 0 1 0.2 0.2 {layer=4}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNB L=2 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1180 0 1160 0 {lab=NBIAS}
N 1160 0 1160 -60 {lab=NBIAS}
N 1160 -60 1220 -60 {lab=NBIAS}
N 1220 -370 1220 -200 {lab=NBIAS}
N 1220 -200 1220 -60 {lab=NBIAS}
N 1220 -60 1220 -30 {lab=NBIAS}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l27 sig_type=std_logic lab=NBIAS}
N 1220 0 1250 0 {lab=VSS}
C {devices/lab_pin.sym} 1250 0 0 1 {name=l28 sig_type=std_logic lab=VSS}
N 1220 30 1220 70 {lab=VSS}
C {devices/lab_pin.sym} 1220 70 3 0 {name=l29 sig_type=std_logic lab=VSS}
T {amplifier bias diode, 10 uA} 1290 -45 0 0 0.2 0.2 {layer=4}
