v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_wdrv.sym  write bit line driver, gated by EN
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
L 4 -100 -60 100 -60 {}
L 4 100 -60 100 60 {}
L 4 -100 60 100 60 {}
L 4 -100 -60 -100 60 {}
L 4 -140 -20 -100 -20 {}
T {DB} -90 -28 0 0 0.25 0.25 {}
L 4 -140 20 -100 20 {}
T {EN} -90 12 0 0 0.25 0.25 {}
L 4 100 -20 140 -20 {}
T {WBL} 90 -28 0 1 0.25 0.25 {}
L 4 20 -100 20 -60 {}
T {VDD} 20 -56 0 0 0.25 0.25 {hcenter=true}
L 4 60 -100 60 -60 {}
T {VDDV} 60 -56 0 0 0.25 0.25 {hcenter=true}
L 4 60 60 60 100 {}
T {VSS} 60 40 0 0 0.25 0.25 {hcenter=true}
B 5 -142.5 -22.5 -137.5 -17.5 {name=DB dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=EN dir=in}
B 5 137.5 -22.5 142.5 -17.5 {name=WBL dir=out}
B 5 17.5 -102.5 22.5 -97.5 {name=VDD dir=inout}
B 5 57.5 -102.5 62.5 -97.5 {name=VDDV dir=inout}
B 5 57.5 97.5 62.5 102.5 {name=VSS dir=inout}
T {@name} -100 -85 0 0 0.3 0.3 {}
T {@symname} -100 65 0 0 0.25 0.25 {}
