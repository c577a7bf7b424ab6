v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_predec.sym  2-to-4 address predecoder with enable
* ======================================================================
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 -100 100 100 100 {}
L 4 -100 -100 -100 100 {}
L 4 -140 -60 -100 -60 {}
T {A0} -90 -68 0 0 0.25 0.25 {}
L 4 -140 -20 -100 -20 {}
T {A1} -90 -28 0 0 0.25 0.25 {}
L 4 -140 20 -100 20 {}
T {EN} -90 12 0 0 0.25 0.25 {}
L 4 100 -60 140 -60 {}
T {P0} 90 -68 0 1 0.25 0.25 {}
L 4 100 -20 140 -20 {}
T {P1} 90 -28 0 1 0.25 0.25 {}
L 4 100 20 140 20 {}
T {P2} 90 12 0 1 0.25 0.25 {}
L 4 100 60 140 60 {}
T {P3} 90 52 0 1 0.25 0.25 {}
L 4 20 -140 20 -100 {}
T {VDD} 20 -96 0 0 0.25 0.25 {hcenter=true}
L 4 60 -140 60 -100 {}
T {VDDV} 60 -96 0 0 0.25 0.25 {hcenter=true}
L 4 60 100 60 140 {}
T {VSS} 60 80 0 0 0.25 0.25 {hcenter=true}
B 5 -142.5 -62.5 -137.5 -57.5 {name=A0 dir=in}
B 5 -142.5 -22.5 -137.5 -17.5 {name=A1 dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in}
B 5 137.5 -62.5 142.5 -57.5 {name=P0 dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=P1 dir=out}
B 5 137.5 17.5 142.5 22.5 {name=P2 dir=out}
B 5 137.5 57.5 142.5 62.5 {name=P3 dir=out}
B 5 17.5 -142.5 22.5 -137.5 {name=VDD dir=inout}
B 5 57.5 -142.5 62.5 -137.5 {name=VDDV dir=inout}
B 5 57.5 137.5 62.5 142.5 {name=VSS dir=inout}
T {@name} -100 -125 0 0 0.3 0.3 {}
T {@symname} -100 105 0 0 0.25 0.25 {}
