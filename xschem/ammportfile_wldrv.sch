v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_wldrv.sch  wordline driver with clamp
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -420 -160 0 0 0.4 0.4 {}
L 4 -420 -120 -160 -120 {}
C {ipin.sym} -300 -80 0 0 {name=p_PA lab=PA}
C {ipin.sym} -300 -40 0 0 {name=p_PB lab=PB}
C {ipin.sym} -300 0 0 0 {name=p_CLAMP lab=CLAMP}
C {opin.sym} -380 40 0 0 {name=p_WL lab=WL}
C {iopin.sym} -380 80 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -380 120 0 0 {name=p_VDDV lab=VDDV}
C {iopin.sym} -380 160 0 0 {name=p_VSS lab=VSS}
T {Row NAND2} 0 -160 0 0 0.4 0.4 {}
L 4 0 -120 840 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=PA
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 0 0 0 {name=l_PA_g lab=PA}
N 60 30 60 50 {lab=NB}
C {lab_pin.sym} 60 50 0 1 {name=l_PA_d lab=NB}
N 60 -30 60 -50 {lab=VDDV}
C {lab_pin.sym} 60 -50 0 1 {name=l_PA_s lab=VDDV}
N 60 0 180 0 {lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_PA_b lab=VDD}
T {Row NAND2, minimum PMOS} 250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=NA
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 0 {name=l_NA_g lab=PA}
N 60 140 60 120 {lab=NB}
C {lab_pin.sym} 60 120 0 1 {name=l_NA_d lab=NB}
N 60 200 60 220 {lab=NM}
C {lab_pin.sym} 60 220 0 1 {name=l_NA_s lab=NM}
N 60 170 180 170 {lab=VSS}
C {lab_pin.sym} 180 170 0 1 {name=l_NA_b lab=VSS}
T {Row NAND2 series stack} 250 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 340 0 0 {name=NB
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 340 0 0 {name=l_NB_g lab=PB}
N 60 310 60 290 {lab=NM}
C {lab_pin.sym} 60 290 0 1 {name=l_NB_d lab=NM}
N 60 370 60 390 {lab=VSS}
C {lab_pin.sym} 60 390 0 1 {name=l_NB_s lab=VSS}
N 60 340 180 340 {lab=VSS}
C {lab_pin.sym} 180 340 0 1 {name=l_NB_b lab=VSS}
T {Row NAND2 series stack} 250 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=PB
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 0 0 0 {name=l_PB_g lab=PB}
N 540 30 540 50 {lab=NB}
C {lab_pin.sym} 540 50 0 1 {name=l_PB_d lab=NB}
N 540 -30 540 -50 {lab=VDDV}
C {lab_pin.sym} 540 -50 0 1 {name=l_PB_s lab=VDDV}
N 540 0 660 0 {lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_PB_b lab=VDD}
T {Row NAND2, minimum PMOS} 730 -25 0 0 0.25 0.25 {}
T {Driver NOR and clamp} 1160 -160 0 0 0.4 0.4 {}
L 4 1160 -120 2000 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=PC
model=pfet_01v8
spiceprefix=X
W=3
L=0.15
ad=0.87 as=0.87 pd=6.58 ps=6.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 0 0 0 {name=l_PC_g lab=CLAMP}
N 1220 30 1220 50 {lab=PC}
C {lab_pin.sym} 1220 50 0 1 {name=l_PC_d lab=PC}
N 1220 -30 1220 -50 {lab=VDDV}
C {lab_pin.sym} 1220 -50 0 1 {name=l_PC_s lab=VDDV}
N 1220 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l_PC_b lab=VDD}
T {Driver NOR pull-up stack for
16 access gates and the wire} 1410 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 170 0 0 {name=PD
model=pfet_01v8
spiceprefix=X
W=3
L=0.15
ad=0.87 as=0.87 pd=6.58 ps=6.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 170 0 0 {name=l_PD_g lab=NB}
N 1220 200 1220 220 {lab=WL}
C {lab_pin.sym} 1220 220 0 1 {name=l_PD_d lab=WL}
N 1220 140 1220 120 {lab=PC}
C {lab_pin.sym} 1220 120 0 1 {name=l_PD_s lab=PC}
N 1220 170 1340 170 {lab=VDD}
C {lab_pin.sym} 1340 170 0 1 {name=l_PD_b lab=VDD}
T {Driver NOR pull-up stack for
16 access gates and the wire} 1410 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=ND
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
ad=0.29 as=0.29 pd=2.58 ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 340 0 0 {name=l_ND_g lab=NB}
N 1220 310 1220 290 {lab=WL}
C {lab_pin.sym} 1220 290 0 1 {name=l_ND_d lab=WL}
N 1220 370 1220 390 {lab=VSS}
C {lab_pin.sym} 1220 390 0 1 {name=l_ND_s lab=VSS}
N 1220 340 1340 340 {lab=VSS}
C {lab_pin.sym} 1340 340 0 1 {name=l_ND_b lab=VSS}
T {Driver pull-down} 1410 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=NC
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
ad=0.29 as=0.29 pd=2.58 ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 0 0 0 {name=l_NC_g lab=CLAMP}
N 1700 -30 1700 -50 {lab=WL}
C {lab_pin.sym} 1700 -50 0 1 {name=l_NC_d lab=WL}
N 1700 30 1700 50 {lab=VSS}
C {lab_pin.sym} 1700 50 0 1 {name=l_NC_s lab=VSS}
N 1700 0 1820 0 {lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l_NC_b lab=VSS}
T {Clamp holds WL at VSS whenever
CLAMP is high, also with VDDV
collapsed} 1890 -25 0 0 0.25 0.25 {}
