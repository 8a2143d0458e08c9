v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
gigota_ota3.sch      OTA3 output pair, cascodes and loads
=======================================================} -640 -520 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -360 0 0 {name=p1 lab=LP}
C {devices/ipin.sym} -600 -320 0 0 {name=p2 lab=LN}
C {devices/opin.sym} -620 -280 0 0 {name=p3 lab=OUTP}
C {devices/opin.sym} -620 -240 0 0 {name=p4 lab=OUTN}
C {devices/ipin.sym} -600 -200 0 0 {name=p5 lab=TAILG}
C {devices/ipin.sym} -600 -160 0 0 {name=p6 lab=TAILC}
C {devices/ipin.sym} -600 -120 0 0 {name=p11 lab=NCAS}
C {devices/ipin.sym} -600 -80 0 0 {name=p7 lab=PCMFB}
C {devices/ipin.sym} -600 -40 0 0 {name=p8 lab=NBIAS}
C {devices/iopin.sym} -620 0 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -620 40 0 0 {name=p10 lab=VSS}

T {loads} 160 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -400 0 0 {name=MPA L=4 W=168 nf=8 mult=1 ad=24.36 as=30.45 pd=170.32 ps=212.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 -430 20 -470 {lab=VDD}
C {devices/lab_pin.sym} 20 -470 1 0 {name=l1 sig_type=std_logic lab=VDD}
N -20 -400 -60 -400 {lab=PCMFB}
C {devices/lab_pin.sym} -60 -400 0 0 {name=l2 sig_type=std_logic lab=PCMFB}
N 20 -400 50 -400 {lab=VDD}
C {devices/lab_pin.sym} 50 -400 0 1 {name=l3 sig_type=std_logic lab=VDD}
T {load I_BE, L=4 for R_out, W/L=42 for Vdsat under 0.22 V at ss} -70 -445 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -400 0 1 {name=MPB L=4 W=168 nf=8 mult=1 ad=24.36 as=30.45 pd=170.32 ps=212.9 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 380 -430 380 -470 {lab=VDD}
C {devices/lab_pin.sym} 380 -470 1 0 {name=l4 sig_type=std_logic lab=VDD}
N 420 -400 460 -400 {lab=PCMFB}
C {devices/lab_pin.sym} 460 -400 0 1 {name=l5 sig_type=std_logic lab=PCMFB}
N 380 -400 350 -400 {lab=VDD}
C {devices/lab_pin.sym} 350 -400 0 0 {name=l6 sig_type=std_logic lab=VDD}
T {load} 470 -445 0 0 0.2 0.2 {layer=4}
N 20 -370 20 -300 {lab=OUTP}
N 20 -300 20 -230 {lab=OUTP}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l7 sig_type=std_logic lab=OUTP}
N 380 -370 380 -300 {lab=OUTN}
N 380 -300 380 -230 {lab=OUTN}
C {devices/lab_pin.sym} 380 -300 0 0 {name=l8 sig_type=std_logic lab=OUTN}

T {drain cascodes} 160 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -200 0 0 {name=MCA L=0.5 W=60 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 -200 -60 -200 {lab=NCAS}
C {devices/lab_pin.sym} -60 -200 0 0 {name=l24 sig_type=std_logic lab=NCAS}
N 20 -200 50 -200 {lab=VSS}
C {devices/lab_pin.sym} 50 -200 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {cascode, OTA1's gate bias, wide for VDS on M3} -70 -245 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 1 {name=MCB L=0.5 W=60 nf=12 mult=1 ad=8.7 as=10.15 pd=63.48 ps=74.06 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 -200 460 -200 {lab=NCAS}
C {devices/lab_pin.sym} 460 -200 0 1 {name=l26 sig_type=std_logic lab=NCAS}
N 380 -200 350 -200 {lab=VSS}
C {devices/lab_pin.sym} 350 -200 0 0 {name=l27 sig_type=std_logic lab=VSS}
T {cascode} 470 -245 0 0 0.2 0.2 {layer=4}
N 20 -170 20 -100 {lab=xa}
N 20 -100 20 -30 {lab=xa}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l28 sig_type=std_logic lab=xa}
N 380 -170 380 -100 {lab=xb}
N 380 -100 380 -30 {lab=xb}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l29 sig_type=std_logic lab=xb}

T {input pair} 140 -70 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M3A L=1 W=8 nf=5 mult=1 ad=1.392 as=1.392 pd=11.34 ps=11.34 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N -20 0 -60 0 {lab=LP}
C {devices/lab_pin.sym} -60 0 0 0 {name=l9 sig_type=std_logic lab=LP}
N 20 0 50 0 {lab=VSS}
C {devices/lab_pin.sym} 50 0 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {5 units, 2.5 times OTA2} -70 -45 0 1 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 1 {name=M3B L=1 W=8 nf=5 mult=1 ad=1.392 as=1.392 pd=11.34 ps=11.34 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 420 0 460 0 {lab=LN}
C {devices/lab_pin.sym} 460 0 0 1 {name=l11 sig_type=std_logic lab=LN}
N 380 0 350 0 {lab=VSS}
C {devices/lab_pin.sym} 350 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {5 units} 470 -45 0 0 0.2 0.2 {layer=4}
N 20 30 20 100 {lab=s3}
N 380 30 380 100 {lab=s3}
N 20 100 200 100 {lab=s3}
N 200 100 380 100 {lab=s3}
N 200 100 200 135 {lab=s3}
N 200 135 200 170 {lab=s3}
C {devices/lab_pin.sym} 200 135 0 1 {name=l13 sig_type=std_logic lab=s3}

T {tail} 300 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 180 200 0 0 {name=MTC L=0.5 W=640 nf=32 mult=1 ad=92.8 as=98.6 pd=649.28 ps=689.86 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 200 120 200 {lab=TAILC}
C {devices/lab_pin.sym} 120 200 0 0 {name=l14 sig_type=std_logic lab=TAILC}
N 200 200 230 200 {lab=VSS}
C {devices/lab_pin.sym} 230 200 0 1 {name=l15 sig_type=std_logic lab=VSS}
T {tail cascode, 8 times the tail W/L as in OTA1} 110 155 0 1 0.2 0.2 {layer=4}
N 200 230 200 300 {lab=t3}
N 200 300 200 370 {lab=t3}
C {devices/lab_pin.sym} 200 300 0 1 {name=l16 sig_type=std_logic lab=t3}
C {sky130_fd_pr/nfet_01v8.sym} 180 400 0 0 {name=MTB L=1 W=80 nf=16 mult=1 ad=11.6 as=13.05 pd=84.64 ps=95.22 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 160 400 120 400 {lab=TAILG}
C {devices/lab_pin.sym} 120 400 0 0 {name=l17 sig_type=std_logic lab=TAILG}
N 200 400 230 400 {lab=VSS}
C {devices/lab_pin.sym} 230 400 0 1 {name=l18 sig_type=std_logic lab=VSS}
T {tail, 16 units = 2 I_BE} 110 355 0 1 0.2 0.2 {layer=4}
N 200 430 200 470 {lab=VSS}
C {devices/lab_pin.sym} 200 470 3 0 {name=l19 sig_type=std_logic lab=VSS}

C {sky130_fd_pr/nfet_01v8.sym} 580 400 0 0 {name=MTO L=2 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd="'0.14 / W'" nrs="'0.14 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 600 370 600 330 {lab=s3}
C {devices/lab_pin.sym} 600 330 1 0 {name=l20 sig_type=std_logic lab=s3}
N 560 400 520 400 {lab=NBIAS}
C {devices/lab_pin.sym} 520 400 0 0 {name=l21 sig_type=std_logic lab=NBIAS}
N 600 400 630 400 {lab=VSS}
C {devices/lab_pin.sym} 630 400 0 1 {name=l22 sig_type=std_logic lab=VSS}
N 600 430 600 470 {lab=VSS}
C {devices/lab_pin.sym} 600 470 3 0 {name=l23 sig_type=std_logic lab=VSS}
T {fixed 3.7 uA flattens gmT at low I_BE} 670 355 0 0 0.2 0.2 {layer=4}
