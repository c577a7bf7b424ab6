v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_rx.sch  read bit line receiver with isolation NOR
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -420 -160 0 0 0.4 0.4 {}
L 4 -420 -120 -160 -120 {}
C {iopin.sym} -380 -80 0 0 {name=p_RBL lab=RBL}
C {ipin.sym} -300 -40 0 0 {name=p_OFF lab=OFF}
C {opin.sym} -380 0 0 0 {name=p_RDATA lab=RDATA}
C {iopin.sym} -380 40 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -380 80 0 0 {name=p_VDDV lab=VDDV}
C {iopin.sym} -380 120 0 0 {name=p_VSS lab=VSS}
T {Receiver and keeper} 0 -160 0 0 0.4 0.4 {}
L 4 0 -120 840 -120 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 40 0 0 0 {name=PI
model=pfet_01v8_hvt
spiceprefix=X
W=1.65
L=0.35
ad=0.4785 as=0.4785 pd=3.88 ps=3.88
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 0 0 0 {name=l_PI_g lab=RBL}
N 60 30 60 50 {lab=RXB}
C {lab_pin.sym} 60 50 0 1 {name=l_PI_d lab=RXB}
N 60 -30 60 -50 {lab=VDDV}
C {lab_pin.sym} 60 -50 0 1 {name=l_PI_s lab=VDDV}
N 60 0 180 0 {lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_PI_b lab=VDD}
T {High-Vt pull-up skews the trip
low and stays nearly off at the
weak high. 1.65/0.35 raises RXB
fast on a read of zero at fnsp.
Not 0.42/0.5, whose ss model bin
is five times stronger than tt} 250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 170 0 0 {name=NI
model=nfet_01v8_lvt
spiceprefix=X
W=4.5
L=0.15
ad=1.305 as=1.305 pd=9.58 ps=9.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 0 {name=l_NI_g lab=RBL}
N 60 140 60 120 {lab=RXB}
C {lab_pin.sym} 60 120 0 1 {name=l_NI_d lab=RXB}
N 60 200 60 220 {lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l_NI_s lab=VSS}
N 60 170 180 170 {lab=VSS}
C {lab_pin.sym} 180 170 0 1 {name=l_NI_b lab=VSS}
T {Low-Vt input puts the trip
near the NMOS threshold, below
the weak high on RBL. 4.5, so
the trip sits well below the
weak high and RXB falls fast
past it. 1.5 read a one too
slowly under mismatch at ss} 250 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=PK
model=pfet_01v8
spiceprefix=X
W=0.42
L=1
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 0 0 0 {name=l_PK_g lab=RXB}
N 540 30 540 50 {lab=RBL}
C {lab_pin.sym} 540 50 0 1 {name=l_PK_d lab=RBL}
N 540 -30 540 -50 {lab=VDDV}
C {lab_pin.sym} 540 -50 0 1 {name=l_PK_s lab=VDDV}
N 540 0 660 0 {lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_PK_b lab=VDD}
T {Half-keeper restores the weak
high on RBL to VDDV, long so a
read of zero overpowers it} 730 -25 0 0 0.25 0.25 {}
T {Isolation NOR} 1160 -160 0 0 0.4 0.4 {}
L 4 1160 -120 2000 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=PO1
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
ad=0.725 as=0.725 pd=5.58 ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 0 0 0 {name=l_PO1_g lab=OFF}
N 1220 30 1220 50 {lab=ISO}
C {lab_pin.sym} 1220 50 0 1 {name=l_PO1_d lab=ISO}
N 1220 -30 1220 -50 {lab=VDD}
C {lab_pin.sym} 1220 -50 0 1 {name=l_PO1_s lab=VDD}
N 1220 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l_PO1_b lab=VDD}
T {Isolation NOR pull-up on VDD,
sized for a dfxtp_1 D pin and
10 fF while RXB is still
falling slowly} 1410 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 170 0 0 {name=PO2
model=pfet_01v8
spiceprefix=X
W=2.5
L=0.15
ad=0.725 as=0.725 pd=5.58 ps=5.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 170 0 0 {name=l_PO2_g lab=RXB}
N 1220 200 1220 220 {lab=RDATA}
C {lab_pin.sym} 1220 220 0 1 {name=l_PO2_d lab=RDATA}
N 1220 140 1220 120 {lab=ISO}
C {lab_pin.sym} 1220 120 0 1 {name=l_PO2_s lab=ISO}
N 1220 170 1340 170 {lab=VDD}
C {lab_pin.sym} 1340 170 0 1 {name=l_PO2_b lab=VDD}
T {Isolation NOR pull-up on VDD,
sized for a dfxtp_1 D pin and
10 fF while RXB is still
falling slowly} 1410 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=NO1
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 340 0 0 {name=l_NO1_g lab=RXB}
N 1220 310 1220 290 {lab=RDATA}
C {lab_pin.sym} 1220 290 0 1 {name=l_NO1_d lab=RDATA}
N 1220 370 1220 390 {lab=VSS}
C {lab_pin.sym} 1220 390 0 1 {name=l_NO1_s lab=VSS}
N 1220 340 1340 340 {lab=VSS}
C {lab_pin.sym} 1340 340 0 1 {name=l_NO1_b lab=VSS}
T {NOR pull-down} 1410 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=NO2
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 0 0 0 {name=l_NO2_g lab=OFF}
N 1700 -30 1700 -50 {lab=RDATA}
C {lab_pin.sym} 1700 -50 0 1 {name=l_NO2_d lab=RDATA}
N 1700 30 1700 50 {lab=VSS}
C {lab_pin.sym} 1700 50 0 1 {name=l_NO2_s lab=VSS}
N 1700 0 1820 0 {lab=VSS}
C {lab_pin.sym} 1820 0 0 1 {name=l_NO2_b lab=VSS}
T {Forces RDATA low while OFF is
high} 1890 -25 0 0 0.25 0.25 {}
