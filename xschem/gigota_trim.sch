v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {=======================================================
gigota_trim.sch      I_B2 trim array, base and binary legs
=======================================================} -620 -700 0 0 0.3 0.3 {}
C {devices/ipin.sym} -600 -500 0 0 {name=p1 lab=IREF}
C {devices/ipin.sym} -600 -460 0 0 {name=p2 lab=TRIM4}
C {devices/ipin.sym} -600 -420 0 0 {name=p3 lab=TRIM3}
C {devices/ipin.sym} -600 -380 0 0 {name=p4 lab=TRIM2}
C {devices/ipin.sym} -600 -340 0 0 {name=p5 lab=TRIM1}
C {devices/ipin.sym} -600 -300 0 0 {name=p6 lab=TRIM0}
C {devices/iopin.sym} -600 -260 0 0 {name=p7 lab=TAIL}
C {devices/iopin.sym} -600 -220 0 0 {name=p8 lab=NREF}
C {devices/iopin.sym} -600 -180 0 0 {name=p9 lab=VDD}
C {devices/iopin.sym} -600 -140 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} -180 -330 0 0 {name=R1 L=17 model=res_high_po_0p35 spiceprefix=X mult=1}
N -180 -360 -180 -400 {lab=IREF}
C {devices/lab_pin.sym} -180 -400 1 0 {name=l1 sig_type=std_logic lab=IREF}
N -200 -330 -230 -330 {lab=VSS}
C {devices/lab_pin.sym} -230 -330 0 0 {name=l2 sig_type=std_logic lab=VSS}
T {18 kOhm x 10 uA holds the mirror drains near 0.19 V} -140 -350 0 0 0.2 0.2 {layer=4}
N -180 -300 -180 -230 {lab=NREF}
N -180 -230 -180 -160 {lab=NREF}
C {devices/lab_pin.sym} -180 -230 0 1 {name=l3 sig_type=std_logic lab=NREF}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MCIN[5:0] L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 -130 -180 -160 {lab=NREF}
N -180 -70 -180 -40 {lab=low_in}
N -220 -100 -260 -100 {lab=IREF}
N -180 -100 -150 -100 {lab=VSS}
C {devices/lab_pin.sym} -260 -100 0 0 {name=l4 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} -150 -100 0 1 {name=l5 sig_type=std_logic lab=VSS}
T {6 leg cascodes, so the mirror drains match} -140 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} -200 100 0 0 {name=MMIN[5:0] L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -180 70 -180 40 {lab=low_in}
N -180 130 -180 160 {lab=VSS}
N -220 100 -260 100 {lab=NREF}
N -180 100 -150 100 {lab=VSS}
C {devices/lab_pin.sym} -260 100 0 0 {name=l6 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} -150 100 0 1 {name=l7 sig_type=std_logic lab=VSS}
T {6 units, so I_u = I_REF / 6} -140 70 0 0 0.2 0.2 {layer=4}
N -180 -40 -180 0 {lab=low_in}
N -180 0 -180 40 {lab=low_in}
C {devices/lab_pin.sym} -180 0 0 1 {name=l8 sig_type=std_logic lab=low_in}
T {base leg: 34 units} 260 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 -300 0 0 {name=MSBASE[33:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -330 320 -360 {lab=TAIL}
N 320 -270 320 -240 {lab=high_base}
N 280 -300 240 -300 {lab=VDD}
N 320 -300 350 -300 {lab=VSS}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 350 -300 0 1 {name=l10 sig_type=std_logic lab=VSS}
T {1/0.15: 2.5 mV drop at 1.7 uA} 360 -330 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=MCBASE[33:0] L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 -130 320 -160 {lab=high_base}
N 320 -70 320 -40 {lab=low_base}
N 280 -100 240 -100 {lab=IREF}
N 320 -100 350 -100 {lab=VSS}
C {devices/lab_pin.sym} 240 -100 0 0 {name=l11 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 350 -100 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {6/1: stays saturated down to TAIL = 0.25 V} 360 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MMBASE[33:0] L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 320 70 320 40 {lab=low_base}
N 320 130 320 160 {lab=VSS}
N 280 100 240 100 {lab=NREF}
N 320 100 350 100 {lab=VSS}
C {devices/lab_pin.sym} 240 100 0 0 {name=l13 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 350 100 0 1 {name=l14 sig_type=std_logic lab=VSS}
T {8/16: sigma(I)/I of 0.37 % per unit} 360 70 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 320 -360 1 0 {name=l15 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 320 160 3 0 {name=l16 sig_type=std_logic lab=VSS}
N 320 -240 320 -200 {lab=high_base}
N 320 -200 320 -160 {lab=high_base}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l17 sig_type=std_logic lab=high_base}
N 320 -40 320 0 {lab=low_base}
N 320 0 320 40 {lab=low_base}
C {devices/lab_pin.sym} 320 0 0 1 {name=l18 sig_type=std_logic lab=low_base}
T {bit 0: 1 unit} 680 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -300 0 0 {name=MS0 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 -330 740 -360 {lab=TAIL}
N 740 -270 740 -240 {lab=high_bit0}
N 700 -300 660 -300 {lab=TRIM0}
N 740 -300 770 -300 {lab=VSS}
C {devices/lab_pin.sym} 660 -300 0 0 {name=l19 sig_type=std_logic lab=TRIM0}
C {devices/lab_pin.sym} 770 -300 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {unit switch, same stack as the base leg} 780 -330 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 -100 0 0 {name=MC0 L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 -130 740 -160 {lab=high_bit0}
N 740 -70 740 -40 {lab=low_bit0}
N 700 -100 660 -100 {lab=IREF}
N 740 -100 770 -100 {lab=VSS}
C {devices/lab_pin.sym} 660 -100 0 0 {name=l21 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 770 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {unit cascode, same as the base leg} 780 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 100 0 0 {name=MM0 L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 740 70 740 40 {lab=low_bit0}
N 740 130 740 160 {lab=VSS}
N 700 100 660 100 {lab=NREF}
N 740 100 770 100 {lab=VSS}
C {devices/lab_pin.sym} 660 100 0 0 {name=l23 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 770 100 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {unit mirror, matched to the base leg} 780 70 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 740 -360 1 0 {name=l25 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 740 160 3 0 {name=l26 sig_type=std_logic lab=VSS}
N 740 -240 740 -200 {lab=high_bit0}
N 740 -200 740 -160 {lab=high_bit0}
C {devices/lab_pin.sym} 740 -200 0 1 {name=l27 sig_type=std_logic lab=high_bit0}
N 740 -40 740 0 {lab=low_bit0}
N 740 0 740 40 {lab=low_bit0}
C {devices/lab_pin.sym} 740 0 0 1 {name=l28 sig_type=std_logic lab=low_bit0}
T {bit 1: 2 units} 1100 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -300 0 0 {name=MS1[1:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 -330 1160 -360 {lab=TAIL}
N 1160 -270 1160 -240 {lab=high_bit1}
N 1120 -300 1080 -300 {lab=TRIM1}
N 1160 -300 1190 -300 {lab=VSS}
C {devices/lab_pin.sym} 1080 -300 0 0 {name=l29 sig_type=std_logic lab=TRIM1}
C {devices/lab_pin.sym} 1190 -300 0 1 {name=l30 sig_type=std_logic lab=VSS}
T {unit switch, same stack as the base leg} 1200 -330 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -100 0 0 {name=MC1[1:0] L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 -130 1160 -160 {lab=high_bit1}
N 1160 -70 1160 -40 {lab=low_bit1}
N 1120 -100 1080 -100 {lab=IREF}
N 1160 -100 1190 -100 {lab=VSS}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l31 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1190 -100 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {unit cascode, same as the base leg} 1200 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1140 100 0 0 {name=MM1[1:0] L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1160 70 1160 40 {lab=low_bit1}
N 1160 130 1160 160 {lab=VSS}
N 1120 100 1080 100 {lab=NREF}
N 1160 100 1190 100 {lab=VSS}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l33 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1190 100 0 1 {name=l34 sig_type=std_logic lab=VSS}
T {unit mirror, matched to the base leg} 1200 70 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 1160 -360 1 0 {name=l35 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1160 160 3 0 {name=l36 sig_type=std_logic lab=VSS}
N 1160 -240 1160 -200 {lab=high_bit1}
N 1160 -200 1160 -160 {lab=high_bit1}
C {devices/lab_pin.sym} 1160 -200 0 1 {name=l37 sig_type=std_logic lab=high_bit1}
N 1160 -40 1160 0 {lab=low_bit1}
N 1160 0 1160 40 {lab=low_bit1}
C {devices/lab_pin.sym} 1160 0 0 1 {name=l38 sig_type=std_logic lab=low_bit1}
T {bit 2: 4 units} 1520 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=MS2[3:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 -330 1580 -360 {lab=TAIL}
N 1580 -270 1580 -240 {lab=high_bit2}
N 1540 -300 1500 -300 {lab=TRIM2}
N 1580 -300 1610 -300 {lab=VSS}
C {devices/lab_pin.sym} 1500 -300 0 0 {name=l39 sig_type=std_logic lab=TRIM2}
C {devices/lab_pin.sym} 1610 -300 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {unit switch, same stack as the base leg} 1620 -330 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -100 0 0 {name=MC2[3:0] L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 -130 1580 -160 {lab=high_bit2}
N 1580 -70 1580 -40 {lab=low_bit2}
N 1540 -100 1500 -100 {lab=IREF}
N 1580 -100 1610 -100 {lab=VSS}
C {devices/lab_pin.sym} 1500 -100 0 0 {name=l41 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1610 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {unit cascode, same as the base leg} 1620 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1560 100 0 0 {name=MM2[3:0] L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1580 70 1580 40 {lab=low_bit2}
N 1580 130 1580 160 {lab=VSS}
N 1540 100 1500 100 {lab=NREF}
N 1580 100 1610 100 {lab=VSS}
C {devices/lab_pin.sym} 1500 100 0 0 {name=l43 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 1610 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {unit mirror, matched to the base leg} 1620 70 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 1580 -360 1 0 {name=l45 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 1580 160 3 0 {name=l46 sig_type=std_logic lab=VSS}
N 1580 -240 1580 -200 {lab=high_bit2}
N 1580 -200 1580 -160 {lab=high_bit2}
C {devices/lab_pin.sym} 1580 -200 0 1 {name=l47 sig_type=std_logic lab=high_bit2}
N 1580 -40 1580 0 {lab=low_bit2}
N 1580 0 1580 40 {lab=low_bit2}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l48 sig_type=std_logic lab=low_bit2}
T {bit 3: 8 units} 1940 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -300 0 0 {name=MS3[7:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -330 2000 -360 {lab=TAIL}
N 2000 -270 2000 -240 {lab=high_bit3}
N 1960 -300 1920 -300 {lab=TRIM3}
N 2000 -300 2030 -300 {lab=VSS}
C {devices/lab_pin.sym} 1920 -300 0 0 {name=l49 sig_type=std_logic lab=TRIM3}
C {devices/lab_pin.sym} 2030 -300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {unit switch, same stack as the base leg} 2040 -330 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -100 0 0 {name=MC3[7:0] L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 -130 2000 -160 {lab=high_bit3}
N 2000 -70 2000 -40 {lab=low_bit3}
N 1960 -100 1920 -100 {lab=IREF}
N 2000 -100 2030 -100 {lab=VSS}
C {devices/lab_pin.sym} 1920 -100 0 0 {name=l51 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2030 -100 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {unit cascode, same as the base leg} 2040 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1980 100 0 0 {name=MM3[7:0] L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2000 70 2000 40 {lab=low_bit3}
N 2000 130 2000 160 {lab=VSS}
N 1960 100 1920 100 {lab=NREF}
N 2000 100 2030 100 {lab=VSS}
C {devices/lab_pin.sym} 1920 100 0 0 {name=l53 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2030 100 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {unit mirror, matched to the base leg} 2040 70 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 2000 -360 1 0 {name=l55 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2000 160 3 0 {name=l56 sig_type=std_logic lab=VSS}
N 2000 -240 2000 -200 {lab=high_bit3}
N 2000 -200 2000 -160 {lab=high_bit3}
C {devices/lab_pin.sym} 2000 -200 0 1 {name=l57 sig_type=std_logic lab=high_bit3}
N 2000 -40 2000 0 {lab=low_bit3}
N 2000 0 2000 40 {lab=low_bit3}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l58 sig_type=std_logic lab=low_bit3}
T {bit 4: 16 units} 2360 -450 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -300 0 0 {name=MS4[15:0] L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 -330 2420 -360 {lab=TAIL}
N 2420 -270 2420 -240 {lab=high_bit4}
N 2380 -300 2340 -300 {lab=TRIM4}
N 2420 -300 2450 -300 {lab=VSS}
C {devices/lab_pin.sym} 2340 -300 0 0 {name=l59 sig_type=std_logic lab=TRIM4}
C {devices/lab_pin.sym} 2450 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {unit switch, same stack as the base leg} 2460 -330 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -100 0 0 {name=MC4[15:0] L=1 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0.0483 nrs=0.0483 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 -130 2420 -160 {lab=high_bit4}
N 2420 -70 2420 -40 {lab=low_bit4}
N 2380 -100 2340 -100 {lab=IREF}
N 2420 -100 2450 -100 {lab=VSS}
C {devices/lab_pin.sym} 2340 -100 0 0 {name=l61 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 2450 -100 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {unit cascode, same as the base leg} 2460 -130 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MM4[15:0] L=16 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2420 70 2420 40 {lab=low_bit4}
N 2420 130 2420 160 {lab=VSS}
N 2380 100 2340 100 {lab=NREF}
N 2420 100 2450 100 {lab=VSS}
C {devices/lab_pin.sym} 2340 100 0 0 {name=l63 sig_type=std_logic lab=NREF}
C {devices/lab_pin.sym} 2450 100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {unit mirror, matched to the base leg} 2460 70 0 0 0.2 0.2 {layer=4}
C {devices/lab_pin.sym} 2420 -360 1 0 {name=l65 sig_type=std_logic lab=TAIL}
C {devices/lab_pin.sym} 2420 160 3 0 {name=l66 sig_type=std_logic lab=VSS}
N 2420 -240 2420 -200 {lab=high_bit4}
N 2420 -200 2420 -160 {lab=high_bit4}
C {devices/lab_pin.sym} 2420 -200 0 1 {name=l67 sig_type=std_logic lab=high_bit4}
N 2420 -40 2420 0 {lab=low_bit4}
N 2420 0 2420 40 {lab=low_bit4}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l68 sig_type=std_logic lab=low_bit4}
C {devices/lab_pin.sym} -180 160 3 0 {name=l69 sig_type=std_logic lab=VSS}
