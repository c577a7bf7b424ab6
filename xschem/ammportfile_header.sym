v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_header.sym  PMOS power header for VDDV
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
L 4 -100 -40 100 -40 {}
L 4 100 -40 100 40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 -140 0 -100 0 {}
T {GATE} -90 -8 0 0 0.25 0.25 {}
L 4 20 -80 20 -40 {}
T {VDD} 20 -36 0 0 0.25 0.25 {hcenter=true}
L 4 100 0 140 0 {}
T {VDDV} 90 -8 0 1 0.25 0.25 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=GATE dir=in}
B 5 17.5 -82.5 22.5 -77.5 {name=VDD dir=inout}
B 5 137.5 -2.5 142.5 2.5 {name=VDDV dir=inout}
T {@name} -100 -65 0 0 0.3 0.3 {}
T {@symname} -100 45 0 0 0.25 0.25 {}
