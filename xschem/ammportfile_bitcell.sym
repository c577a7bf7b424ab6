v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_bitcell.sym  two-port storage cell with single-ended read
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
T {WBL} -90 -48 0 0 0.25 0.25 {}
L 4 -140 0 -100 0 {}
T {WWL} -90 -8 0 0 0.25 0.25 {}
L 4 100 -40 140 -40 {}
T {RBL} 90 -48 0 1 0.25 0.25 {}
L 4 -140 40 -100 40 {}
T {RWL} -90 32 0 0 0.25 0.25 {}
L 4 20 -120 20 -80 {}
T {VDD} 20 -76 0 0 0.25 0.25 {hcenter=true}
L 4 60 -120 60 -80 {}
T {VDDV} 60 -76 0 0 0.25 0.25 {hcenter=true}
L 4 60 80 60 120 {}
T {VSS} 60 60 0 0 0.25 0.25 {hcenter=true}
B 5 -142.5 -42.5 -137.5 -37.5 {name=WBL dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=WWL dir=in}
B 5 137.5 -42.5 142.5 -37.5 {name=RBL dir=inout}
B 5 -142.5 37.5 -137.5 42.5 {name=RWL dir=in}
B 5 17.5 -122.5 22.5 -117.5 {name=VDD dir=inout}
B 5 57.5 -122.5 62.5 -117.5 {name=VDDV dir=inout}
B 5 57.5 117.5 62.5 122.5 {name=VSS dir=inout}
T {@name} -100 -105 0 0 0.3 0.3 {}
T {@symname} -100 85 0 0 0.25 0.25 {}
