v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 -160 -80 -120 -80 {}
L 4 -160 -60 -120 -60 {}
L 4 120 -40 160 -40 {}
L 4 120 40 160 40 {}
L 4 -160 0 -120 0 {}
L 4 -160 20 -120 20 {}
L 4 -160 40 -120 40 {}
L 4 -160 60 -120 60 {}
L 4 -160 80 -120 80 {}
L 4 0 -180 0 -140 {}
L 4 0 140 0 180 {}
B 5 -162.5 -82.5 -157.5 -77.5 {name=LP dir=in}
B 5 -162.5 -62.5 -157.5 -57.5 {name=LN dir=in}
B 5 157.5 -42.5 162.5 -37.5 {name=OUTP dir=out}
B 5 157.5 37.5 162.5 42.5 {name=OUTN dir=out}
B 5 -162.5 -2.5 -157.5 2.5 {name=TAILG dir=in}
B 5 -162.5 17.5 -157.5 22.5 {name=TAILC dir=in}
B 5 -162.5 37.5 -157.5 42.5 {name=NCAS dir=in}
B 5 -162.5 57.5 -157.5 62.5 {name=PCMFB dir=in}
B 5 -162.5 77.5 -157.5 82.5 {name=NBIAS dir=in}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
B 5 -2.5 177.5 2.5 182.5 {name=VSS dir=inout}
T {LP} -115 -87.5 0 0 0.2 0.2 {}
T {LN} -115 -67.5 0 0 0.2 0.2 {}
T {OUTP} 115 -47.5 0 1 0.2 0.2 {}
T {OUTN} 115 32.5 0 1 0.2 0.2 {}
T {TAILG} -115 -7.5 0 0 0.2 0.2 {}
T {TAILC} -115 12.5 0 0 0.2 0.2 {}
T {NCAS} -115 32.5 0 0 0.2 0.2 {}
T {PCMFB} -115 52.5 0 0 0.2 0.2 {}
T {NBIAS} -115 72.5 0 0 0.2 0.2 {}
T {VDD} 5 -135 0 0 0.2 0.2 {}
T {VSS} 5 115 0 0 0.2 0.2 {}
T {@symname} -60 90 0 0 0.3 0.3 {}
T {@name} 125 -160 0 0 0.2 0.2 {}
