v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_bitcell.sch  two-port storage cell with single-ended read
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -420 -160 0 0 0.4 0.4 {}
L 4 -420 -120 -160 -120 {}
C {ipin.sym} -300 -80 0 0 {name=p_WBL lab=WBL}
C {ipin.sym} -300 -40 0 0 {name=p_WWL lab=WWL}
C {iopin.sym} -380 0 0 0 {name=p_RBL lab=RBL}
C {ipin.sym} -300 40 0 0 {name=p_RWL lab=RWL}
C {iopin.sym} -380 80 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -380 120 0 0 {name=p_VDDV lab=VDDV}
C {iopin.sym} -380 160 0 0 {name=p_VSS lab=VSS}
T {Storage latch} 0 -160 0 0 0.4 0.4 {}
L 4 0 -120 840 -120 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 40 0 0 0 {name=P1
model=pfet_01v8_hvt
spiceprefix=X
W=0.42
L=0.35
ad=0.1197 as=0.0756 pd=1.41 ps=0.78
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 0 0 0 {name=l_P1_g lab=Q}
N 60 30 60 50 {lab=QB}
C {lab_pin.sym} 60 50 0 1 {name=l_P1_d lab=QB}
N 60 -30 60 -50 {lab=VDD}
C {lab_pin.sym} 60 -50 0 1 {name=l_P1_s lab=VDD}
N 60 0 180 0 {lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_P1_b lab=VDD}
T {Weak hvt QB pull-up, so the
Q-to-QB inverter trips low and a
one written through NA flips the
cell. No longer than 0.35, or QB
rises too slowly to write a zero} 250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 170 0 0 {name=N1
model=nfet_01v8_lvt
spiceprefix=X
W=2.5
L=0.35
ad=0.35 as=0.5845 pd=2.78 ps=4.2425
mult=2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps m=@mult mult=@mult"}
C {lab_pin.sym} 20 170 0 0 {name=l_N1_g lab=Q}
N 60 140 60 120 {lab=QB}
C {lab_pin.sym} 60 120 0 1 {name=l_N1_d lab=QB}
N 60 200 60 220 {lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l_N1_s lab=VSS}
N 60 170 180 170 {lab=VSS}
C {lab_pin.sym} 180 170 0 1 {name=l_N1_b lab=VSS}
T {Low-Vt QB pull-down, two
fingers of 2.5. Long, out of
the short-channel roll-off, so
a cell holding zero leaks 20x
less at ff, and its lower Vt
still writes a one at snfp} 250 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=P2
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.5
ad=0.1197 as=0.0756 pd=1.41 ps=0.78
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 0 0 0 {name=l_P2_g lab=QB}
N 540 30 540 50 {lab=Q}
C {lab_pin.sym} 540 50 0 1 {name=l_P2_d lab=Q}
N 540 -30 540 -50 {lab=VDD}
C {lab_pin.sym} 540 -50 0 1 {name=l_P2_s lab=VDD}
N 540 0 660 0 {lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_P2_b lab=VDD}
T {Standard-Vt Q pull-up,
finishes a write of one and
trips the QB-to-Q inverter
high. Long, because NA pulls
a written zero against it
until QB rises, and a short
one burnt 0.1 mW at tt} 730 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 170 0 0 {name=N2
model=nfet_01v8
spiceprefix=X
W=0.42
L=3
ad=0.1512 as=0.0588 pd=1.56 ps=0.7
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 170 0 0 {name=l_N2_g lab=QB}
N 540 140 540 120 {lab=Q}
C {lab_pin.sym} 540 120 0 1 {name=l_N2_d lab=Q}
N 540 200 540 220 {lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l_N2_s lab=VSS}
N 540 170 660 170 {lab=VSS}
C {lab_pin.sym} 660 170 0 1 {name=l_N2_b lab=VSS}
T {Long Q pull-down that NA must
overpower. Its gate loads QB, so
it stays at 3} 730 145 0 0 0.25 0.25 {}
T {Write port} 1160 -160 0 0 0.4 0.4 {}
L 4 1160 -120 1520 -120 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=NA
model=nfet_01v8_lvt
spiceprefix=X
W=2.5
L=0.15
ad=0.35 as=0.7125 pd=2.78 ps=5.57
mult=2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps m=@mult mult=@mult"}
C {lab_pin.sym} 1180 0 0 0 {name=l_NA_g lab=WWL}
N 1220 -30 1220 -50 {lab=WBL}
C {lab_pin.sym} 1220 -50 0 1 {name=l_NA_d lab=WBL}
N 1220 30 1220 50 {lab=Q}
C {lab_pin.sym} 1220 50 0 1 {name=l_NA_s lab=Q}
N 1220 0 1340 0 {lab=VSS}
C {lab_pin.sym} 1340 0 0 1 {name=l_NA_b lab=VSS}
T {Low-Vt write access passes a
one high enough at 1.5 V and
beats N2. Two fingers of 2.5,
as tall as N1, so a one is
written within the pulse at
snfp. The fingers share the
WBL contact, hence half the
drain} 1410 -25 0 0 0.25 0.25 {}
T {Read port} 1840 -160 0 0 0.4 0.4 {}
L 4 1840 -120 2680 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 1880 0 0 0 {name=PR
model=pfet_01v8
spiceprefix=X
W=0.63
L=0.15
ad=0.1796 as=0.0882 pd=1.83 ps=0.91
mult=2
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps m=@mult mult=@mult"}
C {lab_pin.sym} 1860 0 0 0 {name=l_PR_g lab=QB}
N 1900 30 1900 50 {lab=RD}
C {lab_pin.sym} 1900 50 0 1 {name=l_PR_d lab=RD}
N 1900 -30 1900 -50 {lab=VDDV}
C {lab_pin.sym} 1900 -50 0 1 {name=l_PR_s lab=VDDV}
N 1900 0 2020 0 {lab=VDD}
C {lab_pin.sym} 2020 0 0 1 {name=l_PR_b lab=VDD}
T {Read inverter pull-up on VDDV,
two fingers of 0.63. 2 um in all
read only 26 ps faster at ss
and cost height and power} 2090 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 170 0 0 {name=NR
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.328 as=0.4565 pd=2.415 ps=2.915
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1860 170 0 0 {name=l_NR_g lab=QB}
N 1900 140 1900 120 {lab=RD}
C {lab_pin.sym} 1900 120 0 1 {name=l_NR_d lab=RD}
N 1900 200 1900 220 {lab=VSS}
C {lab_pin.sym} 1900 220 0 1 {name=l_NR_s lab=VSS}
N 1900 170 2020 170 {lab=VSS}
C {lab_pin.sym} 2020 170 0 1 {name=l_NR_b lab=VSS}
T {Read inverter pull-down} 2090 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2360 0 0 0 {name=NRA
model=nfet_01v8_lvt
spiceprefix=X
W=2
L=0.15
ad=0.57 as=0.328 pd=4.57 ps=2.415
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2340 0 0 0 {name=l_NRA_g lab=RWL}
N 2380 -30 2380 -50 {lab=RBL}
C {lab_pin.sym} 2380 -50 0 1 {name=l_NRA_d lab=RBL}
N 2380 30 2380 50 {lab=RD}
C {lab_pin.sym} 2380 50 0 1 {name=l_NRA_s lab=RD}
N 2380 0 2500 0 {lab=VSS}
C {lab_pin.sym} 2500 0 0 1 {name=l_NRA_b lab=VSS}
T {Low-Vt read access keeps the
weak high on RBL above the
receiver trip. 2 wide, because
the drawn RBL carries 32 fF.
RBL contact shared with the
mirrored row} 2570 -25 0 0 0.25 0.25 {}
