v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_header.sch  PMOS power header for VDDV
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -420 -160 0 0 0.4 0.4 {}
L 4 -420 -120 -160 -120 {}
C {ipin.sym} -300 -80 0 0 {name=p_GATE lab=GATE}
C {iopin.sym} -380 -40 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -380 0 0 0 {name=p_VDDV lab=VDDV}
T {Header segments} 0 -160 0 0 0.4 0.4 {}
L 4 0 -120 4680 -120 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 40 0 0 0 {name=H0
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 0 0 0 {name=l_H0_g lab=GATE}
N 60 30 60 50 {lab=VDDV}
C {lab_pin.sym} 60 50 0 1 {name=l_H0_d lab=VDDV}
N 60 -30 60 -50 {lab=VDD}
C {lab_pin.sym} 60 -50 0 1 {name=l_H0_s lab=VDD}
N 60 0 180 0 {lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_H0_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 40 170 0 0 {name=H10
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 0 {name=l_H10_g lab=GATE}
N 60 200 60 220 {lab=VDDV}
C {lab_pin.sym} 60 220 0 1 {name=l_H10_d lab=VDDV}
N 60 140 60 120 {lab=VDD}
C {lab_pin.sym} 60 120 0 1 {name=l_H10_s lab=VDD}
N 60 170 180 170 {lab=VDD}
C {lab_pin.sym} 180 170 0 1 {name=l_H10_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 250 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 0 0 0 {name=H1
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 0 0 0 {name=l_H1_g lab=GATE}
N 540 30 540 50 {lab=VDDV}
C {lab_pin.sym} 540 50 0 1 {name=l_H1_d lab=VDDV}
N 540 -30 540 -50 {lab=VDD}
C {lab_pin.sym} 540 -50 0 1 {name=l_H1_s lab=VDD}
N 540 0 660 0 {lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_H1_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 730 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 520 170 0 0 {name=H11
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 170 0 0 {name=l_H11_g lab=GATE}
N 540 200 540 220 {lab=VDDV}
C {lab_pin.sym} 540 220 0 1 {name=l_H11_d lab=VDDV}
N 540 140 540 120 {lab=VDD}
C {lab_pin.sym} 540 120 0 1 {name=l_H11_s lab=VDD}
N 540 170 660 170 {lab=VDD}
C {lab_pin.sym} 660 170 0 1 {name=l_H11_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 730 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 0 0 0 {name=H2
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 0 0 0 {name=l_H2_g lab=GATE}
N 1020 30 1020 50 {lab=VDDV}
C {lab_pin.sym} 1020 50 0 1 {name=l_H2_d lab=VDDV}
N 1020 -30 1020 -50 {lab=VDD}
C {lab_pin.sym} 1020 -50 0 1 {name=l_H2_s lab=VDD}
N 1020 0 1140 0 {lab=VDD}
C {lab_pin.sym} 1140 0 0 1 {name=l_H2_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 1210 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 170 0 0 {name=H12
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 980 170 0 0 {name=l_H12_g lab=GATE}
N 1020 200 1020 220 {lab=VDDV}
C {lab_pin.sym} 1020 220 0 1 {name=l_H12_d lab=VDDV}
N 1020 140 1020 120 {lab=VDD}
C {lab_pin.sym} 1020 120 0 1 {name=l_H12_s lab=VDD}
N 1020 170 1140 170 {lab=VDD}
C {lab_pin.sym} 1140 170 0 1 {name=l_H12_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 1210 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 0 0 0 {name=H3
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1460 0 0 0 {name=l_H3_g lab=GATE}
N 1500 30 1500 50 {lab=VDDV}
C {lab_pin.sym} 1500 50 0 1 {name=l_H3_d lab=VDDV}
N 1500 -30 1500 -50 {lab=VDD}
C {lab_pin.sym} 1500 -50 0 1 {name=l_H3_s lab=VDD}
N 1500 0 1620 0 {lab=VDD}
C {lab_pin.sym} 1620 0 0 1 {name=l_H3_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 1690 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1480 170 0 0 {name=H13
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1460 170 0 0 {name=l_H13_g lab=GATE}
N 1500 200 1500 220 {lab=VDDV}
C {lab_pin.sym} 1500 220 0 1 {name=l_H13_d lab=VDDV}
N 1500 140 1500 120 {lab=VDD}
C {lab_pin.sym} 1500 120 0 1 {name=l_H13_s lab=VDD}
N 1500 170 1620 170 {lab=VDD}
C {lab_pin.sym} 1620 170 0 1 {name=l_H13_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 1690 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 0 0 0 {name=H4
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1940 0 0 0 {name=l_H4_g lab=GATE}
N 1980 30 1980 50 {lab=VDDV}
C {lab_pin.sym} 1980 50 0 1 {name=l_H4_d lab=VDDV}
N 1980 -30 1980 -50 {lab=VDD}
C {lab_pin.sym} 1980 -50 0 1 {name=l_H4_s lab=VDD}
N 1980 0 2100 0 {lab=VDD}
C {lab_pin.sym} 2100 0 0 1 {name=l_H4_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 2170 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1960 170 0 0 {name=H14
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1940 170 0 0 {name=l_H14_g lab=GATE}
N 1980 200 1980 220 {lab=VDDV}
C {lab_pin.sym} 1980 220 0 1 {name=l_H14_d lab=VDDV}
N 1980 140 1980 120 {lab=VDD}
C {lab_pin.sym} 1980 120 0 1 {name=l_H14_s lab=VDD}
N 1980 170 2100 170 {lab=VDD}
C {lab_pin.sym} 2100 170 0 1 {name=l_H14_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 2170 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2440 0 0 0 {name=H5
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 0 0 0 {name=l_H5_g lab=GATE}
N 2460 30 2460 50 {lab=VDDV}
C {lab_pin.sym} 2460 50 0 1 {name=l_H5_d lab=VDDV}
N 2460 -30 2460 -50 {lab=VDD}
C {lab_pin.sym} 2460 -50 0 1 {name=l_H5_s lab=VDD}
N 2460 0 2580 0 {lab=VDD}
C {lab_pin.sym} 2580 0 0 1 {name=l_H5_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 2650 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2440 170 0 0 {name=H15
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2420 170 0 0 {name=l_H15_g lab=GATE}
N 2460 200 2460 220 {lab=VDDV}
C {lab_pin.sym} 2460 220 0 1 {name=l_H15_d lab=VDDV}
N 2460 140 2460 120 {lab=VDD}
C {lab_pin.sym} 2460 120 0 1 {name=l_H15_s lab=VDD}
N 2460 170 2580 170 {lab=VDD}
C {lab_pin.sym} 2580 170 0 1 {name=l_H15_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 2650 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 0 0 0 {name=H6
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2900 0 0 0 {name=l_H6_g lab=GATE}
N 2940 30 2940 50 {lab=VDDV}
C {lab_pin.sym} 2940 50 0 1 {name=l_H6_d lab=VDDV}
N 2940 -30 2940 -50 {lab=VDD}
C {lab_pin.sym} 2940 -50 0 1 {name=l_H6_s lab=VDD}
N 2940 0 3060 0 {lab=VDD}
C {lab_pin.sym} 3060 0 0 1 {name=l_H6_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 3130 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2920 170 0 0 {name=H16
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2900 170 0 0 {name=l_H16_g lab=GATE}
N 2940 200 2940 220 {lab=VDDV}
C {lab_pin.sym} 2940 220 0 1 {name=l_H16_d lab=VDDV}
N 2940 140 2940 120 {lab=VDD}
C {lab_pin.sym} 2940 120 0 1 {name=l_H16_s lab=VDD}
N 2940 170 3060 170 {lab=VDD}
C {lab_pin.sym} 3060 170 0 1 {name=l_H16_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 3130 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 0 0 0 {name=H7
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3380 0 0 0 {name=l_H7_g lab=GATE}
N 3420 30 3420 50 {lab=VDDV}
C {lab_pin.sym} 3420 50 0 1 {name=l_H7_d lab=VDDV}
N 3420 -30 3420 -50 {lab=VDD}
C {lab_pin.sym} 3420 -50 0 1 {name=l_H7_s lab=VDD}
N 3420 0 3540 0 {lab=VDD}
C {lab_pin.sym} 3540 0 0 1 {name=l_H7_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 3610 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3400 170 0 0 {name=H17
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3380 170 0 0 {name=l_H17_g lab=GATE}
N 3420 200 3420 220 {lab=VDDV}
C {lab_pin.sym} 3420 220 0 1 {name=l_H17_d lab=VDDV}
N 3420 140 3420 120 {lab=VDD}
C {lab_pin.sym} 3420 120 0 1 {name=l_H17_s lab=VDD}
N 3420 170 3540 170 {lab=VDD}
C {lab_pin.sym} 3540 170 0 1 {name=l_H17_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 3610 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3880 0 0 0 {name=H8
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3860 0 0 0 {name=l_H8_g lab=GATE}
N 3900 30 3900 50 {lab=VDDV}
C {lab_pin.sym} 3900 50 0 1 {name=l_H8_d lab=VDDV}
N 3900 -30 3900 -50 {lab=VDD}
C {lab_pin.sym} 3900 -50 0 1 {name=l_H8_s lab=VDD}
N 3900 0 4020 0 {lab=VDD}
C {lab_pin.sym} 4020 0 0 1 {name=l_H8_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 4090 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3880 170 0 0 {name=H18
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3860 170 0 0 {name=l_H18_g lab=GATE}
N 3900 200 3900 220 {lab=VDDV}
C {lab_pin.sym} 3900 220 0 1 {name=l_H18_d lab=VDDV}
N 3900 140 3900 120 {lab=VDD}
C {lab_pin.sym} 3900 120 0 1 {name=l_H18_s lab=VDD}
N 3900 170 4020 170 {lab=VDD}
C {lab_pin.sym} 4020 170 0 1 {name=l_H18_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 4090 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4360 0 0 0 {name=H9
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4340 0 0 0 {name=l_H9_g lab=GATE}
N 4380 30 4380 50 {lab=VDDV}
C {lab_pin.sym} 4380 50 0 1 {name=l_H9_d lab=VDDV}
N 4380 -30 4380 -50 {lab=VDD}
C {lab_pin.sym} 4380 -50 0 1 {name=l_H9_s lab=VDD}
N 4380 0 4500 0 {lab=VDD}
C {lab_pin.sym} 4500 0 0 1 {name=l_H9_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 4570 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 4360 170 0 0 {name=H19
model=pfet_01v8_hvt
spiceprefix=X
W=10
L=0.15
ad=2.9 as=2.9 pd=20.58 ps=20.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4340 170 0 0 {name=l_H19_g lab=GATE}
N 4380 200 4380 220 {lab=VDDV}
C {lab_pin.sym} 4380 220 0 1 {name=l_H19_d lab=VDDV}
N 4380 140 4380 120 {lab=VDD}
C {lab_pin.sym} 4380 120 0 1 {name=l_H19_s lab=VDD}
N 4380 170 4500 170 {lab=VDD}
C {lab_pin.sym} 4500 170 0 1 {name=l_H19_b lab=VDD}
T {High-Vt for low off current in
power-down. 20 segments of 10,
so a write beside a read of all
ones droops VDDV under 45 mV at
snfp. 6 gave 54 mV} 4570 145 0 0 0.25 0.25 {}
