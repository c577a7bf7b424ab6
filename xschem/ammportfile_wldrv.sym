v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_wldrv.sym  wordline driver with clamp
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
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 -140 -40 -100 -40 {}
T {PA} -90 -48 0 0 0.25 0.25 {}
L 4 -140 0 -100 0 {}
T {PB} -90 -8 0 0 0.25 0.25 {}
L 4 -140 40 -100 40 {}
T {CLAMP} -90 32 0 0 0.25 0.25 {}
L 4 100 -40 140 -40 {}
T {WL} 90 -48 0 1 0.25 0.25 {}
L 4 20 -120 20 -80 {}
T {VDD} 20 -76 0 0 0.25 0.25 {hcenter=true}
L 4 60 -120 60 -80 {}
T {VDDV} 60 -76 0 0 0.25 0.25 {hcenter=true}
L 4 60 80 60 120 {}
T {VSS} 60 60 0 0 0.25 0.25 {hcenter=true}
B 5 -142.5 -42.5 -137.5 -37.5 {name=PA dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=PB dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=CLAMP dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=WL dir=out}
B 5 17.5 -122.5 22.5 -117.5 {name=VDD dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=VDDV dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {@name} -100 -105 0 0 0.3 0.3 {}
T {@symname} -100 85 0 0 0.25 0.25 {}
