v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_predec.sch  2-to-4 address predecoder with enable
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -420 -160 0 0 0.4 0.4 {}
L 4 -420 -120 -160 -120 {}
C {ipin.sym} -300 -80 0 0 {name=p_A0 lab=A0}
C {ipin.sym} -300 -40 0 0 {name=p_A1 lab=A1}
C {ipin.sym} -300 0 0 0 {name=p_EN lab=EN}
C {opin.sym} -380 40 0 0 {name=p_P0 lab=P0}
C {opin.sym} -380 80 0 0 {name=p_P1 lab=P1}
C {opin.sym} -380 120 0 0 {name=p_P2 lab=P2}
C {opin.sym} -380 160 0 0 {name=p_P3 lab=P3}
C {iopin.sym} -380 200 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -380 240 0 0 {name=p_VDDV lab=VDDV}
C {iopin.sym} -380 280 0 0 {name=p_VSS lab=VSS}
T {Address inverters} 0 -160 0 0 0.4 0.4 {}
L 4 0 -120 840 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=PI0
model=pfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 0 0 0 {name=l_PI0_g lab=A0}
N 60 30 60 50 {lab=A0B}
C {lab_pin.sym} 60 50 0 1 {name=l_PI0_d lab=A0B}
N 60 -30 60 -50 {lab=VDDV}
C {lab_pin.sym} 60 -50 0 1 {name=l_PI0_s lab=VDDV}
N 60 0 180 0 {lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_PI0_b lab=VDD}
T {Address inverter} 250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=NI0
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 0 {name=l_NI0_g lab=A0}
N 60 140 60 120 {lab=A0B}
C {lab_pin.sym} 60 120 0 1 {name=l_NI0_d lab=A0B}
N 60 200 60 220 {lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l_NI0_s lab=VSS}
N 60 170 180 170 {lab=VSS}
C {lab_pin.sym} 180 170 0 1 {name=l_NI0_b lab=VSS}
T {Address inverter} 250 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=PI1
model=pfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 0 0 0 {name=l_PI1_g lab=A1}
N 540 30 540 50 {lab=A1B}
C {lab_pin.sym} 540 50 0 1 {name=l_PI1_d lab=A1B}
N 540 -30 540 -50 {lab=VDDV}
C {lab_pin.sym} 540 -50 0 1 {name=l_PI1_s lab=VDDV}
N 540 0 660 0 {lab=VDD}
C {lab_pin.sym} 660 0 0 1 {name=l_PI1_b lab=VDD}
T {Address inverter} 730 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 170 0 0 {name=NI1
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 500 170 0 0 {name=l_NI1_g lab=A1}
N 540 140 540 120 {lab=A1B}
C {lab_pin.sym} 540 120 0 1 {name=l_NI1_d lab=A1B}
N 540 200 540 220 {lab=VSS}
C {lab_pin.sym} 540 220 0 1 {name=l_NI1_s lab=VSS}
N 540 170 660 170 {lab=VSS}
C {lab_pin.sym} 660 170 0 1 {name=l_NI1_b lab=VSS}
T {Address inverter} 730 145 0 0 0.25 0.25 {}
T {Output P0} 1160 -160 0 0 0.4 0.4 {}
L 4 1160 -120 2960 -120 {}
T {P0 = !A1 !A0} 1460 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=P0A
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 0 0 0 {name=l_P0A_g lab=A0B}
N 1220 30 1220 50 {lab=N0}
C {lab_pin.sym} 1220 50 0 1 {name=l_P0A_d lab=N0}
N 1220 -30 1220 -50 {lab=VDDV}
C {lab_pin.sym} 1220 -50 0 1 {name=l_P0A_s lab=VDDV}
N 1220 0 1340 0 {lab=VDD}
C {lab_pin.sym} 1340 0 0 1 {name=l_P0A_b lab=VDD}
T {NAND3, minimum PMOS} 1410 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 170 0 0 {name=N0A
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 170 0 0 {name=l_N0A_g lab=A0B}
N 1220 140 1220 120 {lab=N0}
C {lab_pin.sym} 1220 120 0 1 {name=l_N0A_d lab=N0}
N 1220 200 1220 220 {lab=M0A}
C {lab_pin.sym} 1220 220 0 1 {name=l_N0A_s lab=M0A}
N 1220 170 1340 170 {lab=VSS}
C {lab_pin.sym} 1340 170 0 1 {name=l_N0A_b lab=VSS}
T {NAND3 series stack} 1410 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 340 0 0 {name=N0B
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 340 0 0 {name=l_N0B_g lab=A1B}
N 1220 310 1220 290 {lab=M0A}
C {lab_pin.sym} 1220 290 0 1 {name=l_N0B_d lab=M0A}
N 1220 370 1220 390 {lab=M0B}
C {lab_pin.sym} 1220 390 0 1 {name=l_N0B_s lab=M0B}
N 1220 340 1340 340 {lab=VSS}
C {lab_pin.sym} 1340 340 0 1 {name=l_N0B_b lab=VSS}
T {NAND3 series stack} 1410 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 510 0 0 {name=N0C
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1180 510 0 0 {name=l_N0C_g lab=EN}
N 1220 480 1220 460 {lab=M0B}
C {lab_pin.sym} 1220 460 0 1 {name=l_N0C_d lab=M0B}
N 1220 540 1220 560 {lab=VSS}
C {lab_pin.sym} 1220 560 0 1 {name=l_N0C_s lab=VSS}
N 1220 510 1340 510 {lab=VSS}
C {lab_pin.sym} 1340 510 0 1 {name=l_N0C_b lab=VSS}
T {NAND3 series stack} 1410 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=P0B
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 1660 0 0 0 {name=l_P0B_g lab=A1B}
N 1700 30 1700 50 {lab=N0}
C {lab_pin.sym} 1700 50 0 1 {name=l_P0B_d lab=N0}
N 1700 -30 1700 -50 {lab=VDDV}
C {lab_pin.sym} 1700 -50 0 1 {name=l_P0B_s lab=VDDV}
N 1700 0 1820 0 {lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l_P0B_b lab=VDD}
T {NAND3, minimum PMOS} 1890 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=P0C
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2140 0 0 0 {name=l_P0C_g lab=EN}
N 2180 30 2180 50 {lab=N0}
C {lab_pin.sym} 2180 50 0 1 {name=l_P0C_d lab=N0}
N 2180 -30 2180 -50 {lab=VDDV}
C {lab_pin.sym} 2180 -50 0 1 {name=l_P0C_s lab=VDDV}
N 2180 0 2300 0 {lab=VDD}
C {lab_pin.sym} 2300 0 0 1 {name=l_P0C_b lab=VDD}
T {NAND3, minimum PMOS} 2370 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2640 0 0 0 {name=P0O
model=pfet_01v8
spiceprefix=X
W=1.26
L=0.15
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2620 0 0 0 {name=l_P0O_g lab=N0}
N 2660 30 2660 50 {lab=P0}
C {lab_pin.sym} 2660 50 0 1 {name=l_P0O_d lab=P0}
N 2660 -30 2660 -50 {lab=VDDV}
C {lab_pin.sym} 2660 -50 0 1 {name=l_P0O_s lab=VDDV}
N 2660 0 2780 0 {lab=VDD}
C {lab_pin.sym} 2780 0 0 1 {name=l_P0O_b lab=VDD}
T {Output inverter for four row
gates and the wire} 2850 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 2640 170 0 0 {name=N0O
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 2620 170 0 0 {name=l_N0O_g lab=N0}
N 2660 140 2660 120 {lab=P0}
C {lab_pin.sym} 2660 120 0 1 {name=l_N0O_d lab=P0}
N 2660 200 2660 220 {lab=VSS}
C {lab_pin.sym} 2660 220 0 1 {name=l_N0O_s lab=VSS}
N 2660 170 2780 170 {lab=VSS}
C {lab_pin.sym} 2780 170 0 1 {name=l_N0O_b lab=VSS}
T {Output inverter for four row
gates and the wire} 2850 145 0 0 0.25 0.25 {}
T {Output P1} 3280 -160 0 0 0.4 0.4 {}
L 4 3280 -120 5080 -120 {}
T {P1 = !A1 A0} 3580 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 3320 0 0 0 {name=P1A
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3300 0 0 0 {name=l_P1A_g lab=A0}
N 3340 30 3340 50 {lab=N1}
C {lab_pin.sym} 3340 50 0 1 {name=l_P1A_d lab=N1}
N 3340 -30 3340 -50 {lab=VDDV}
C {lab_pin.sym} 3340 -50 0 1 {name=l_P1A_s lab=VDDV}
N 3340 0 3460 0 {lab=VDD}
C {lab_pin.sym} 3460 0 0 1 {name=l_P1A_b lab=VDD}
T {NAND3, minimum PMOS} 3530 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 170 0 0 {name=N1A
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3300 170 0 0 {name=l_N1A_g lab=A0}
N 3340 140 3340 120 {lab=N1}
C {lab_pin.sym} 3340 120 0 1 {name=l_N1A_d lab=N1}
N 3340 200 3340 220 {lab=M1A}
C {lab_pin.sym} 3340 220 0 1 {name=l_N1A_s lab=M1A}
N 3340 170 3460 170 {lab=VSS}
C {lab_pin.sym} 3460 170 0 1 {name=l_N1A_b lab=VSS}
T {NAND3 series stack} 3530 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 340 0 0 {name=N1B
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3300 340 0 0 {name=l_N1B_g lab=A1B}
N 3340 310 3340 290 {lab=M1A}
C {lab_pin.sym} 3340 290 0 1 {name=l_N1B_d lab=M1A}
N 3340 370 3340 390 {lab=M1B}
C {lab_pin.sym} 3340 390 0 1 {name=l_N1B_s lab=M1B}
N 3340 340 3460 340 {lab=VSS}
C {lab_pin.sym} 3460 340 0 1 {name=l_N1B_b lab=VSS}
T {NAND3 series stack} 3530 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 3320 510 0 0 {name=N1C
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3300 510 0 0 {name=l_N1C_g lab=EN}
N 3340 480 3340 460 {lab=M1B}
C {lab_pin.sym} 3340 460 0 1 {name=l_N1C_d lab=M1B}
N 3340 540 3340 560 {lab=VSS}
C {lab_pin.sym} 3340 560 0 1 {name=l_N1C_s lab=VSS}
N 3340 510 3460 510 {lab=VSS}
C {lab_pin.sym} 3460 510 0 1 {name=l_N1C_b lab=VSS}
T {NAND3 series stack} 3530 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 3800 0 0 0 {name=P1B
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 3780 0 0 0 {name=l_P1B_g lab=A1B}
N 3820 30 3820 50 {lab=N1}
C {lab_pin.sym} 3820 50 0 1 {name=l_P1B_d lab=N1}
N 3820 -30 3820 -50 {lab=VDDV}
C {lab_pin.sym} 3820 -50 0 1 {name=l_P1B_s lab=VDDV}
N 3820 0 3940 0 {lab=VDD}
C {lab_pin.sym} 3940 0 0 1 {name=l_P1B_b lab=VDD}
T {NAND3, minimum PMOS} 4010 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4280 0 0 0 {name=P1C
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4260 0 0 0 {name=l_P1C_g lab=EN}
N 4300 30 4300 50 {lab=N1}
C {lab_pin.sym} 4300 50 0 1 {name=l_P1C_d lab=N1}
N 4300 -30 4300 -50 {lab=VDDV}
C {lab_pin.sym} 4300 -50 0 1 {name=l_P1C_s lab=VDDV}
N 4300 0 4420 0 {lab=VDD}
C {lab_pin.sym} 4420 0 0 1 {name=l_P1C_b lab=VDD}
T {NAND3, minimum PMOS} 4490 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 4760 0 0 0 {name=P1O
model=pfet_01v8
spiceprefix=X
W=1.26
L=0.15
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4740 0 0 0 {name=l_P1O_g lab=N1}
N 4780 30 4780 50 {lab=P1}
C {lab_pin.sym} 4780 50 0 1 {name=l_P1O_d lab=P1}
N 4780 -30 4780 -50 {lab=VDDV}
C {lab_pin.sym} 4780 -50 0 1 {name=l_P1O_s lab=VDDV}
N 4780 0 4900 0 {lab=VDD}
C {lab_pin.sym} 4900 0 0 1 {name=l_P1O_b lab=VDD}
T {Output inverter for four row
gates and the wire} 4970 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4760 170 0 0 {name=N1O
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 4740 170 0 0 {name=l_N1O_g lab=N1}
N 4780 140 4780 120 {lab=P1}
C {lab_pin.sym} 4780 120 0 1 {name=l_N1O_d lab=P1}
N 4780 200 4780 220 {lab=VSS}
C {lab_pin.sym} 4780 220 0 1 {name=l_N1O_s lab=VSS}
N 4780 170 4900 170 {lab=VSS}
C {lab_pin.sym} 4900 170 0 1 {name=l_N1O_b lab=VSS}
T {Output inverter for four row
gates and the wire} 4970 145 0 0 0.25 0.25 {}
T {Output P2} 5400 -160 0 0 0.4 0.4 {}
L 4 5400 -120 7200 -120 {}
T {P2 = A1 !A0} 5700 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 5440 0 0 0 {name=P2A
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5420 0 0 0 {name=l_P2A_g lab=A0B}
N 5460 30 5460 50 {lab=N2}
C {lab_pin.sym} 5460 50 0 1 {name=l_P2A_d lab=N2}
N 5460 -30 5460 -50 {lab=VDDV}
C {lab_pin.sym} 5460 -50 0 1 {name=l_P2A_s lab=VDDV}
N 5460 0 5580 0 {lab=VDD}
C {lab_pin.sym} 5580 0 0 1 {name=l_P2A_b lab=VDD}
T {NAND3, minimum PMOS} 5650 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 170 0 0 {name=N2A
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5420 170 0 0 {name=l_N2A_g lab=A0B}
N 5460 140 5460 120 {lab=N2}
C {lab_pin.sym} 5460 120 0 1 {name=l_N2A_d lab=N2}
N 5460 200 5460 220 {lab=M2A}
C {lab_pin.sym} 5460 220 0 1 {name=l_N2A_s lab=M2A}
N 5460 170 5580 170 {lab=VSS}
C {lab_pin.sym} 5580 170 0 1 {name=l_N2A_b lab=VSS}
T {NAND3 series stack} 5650 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 340 0 0 {name=N2B
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5420 340 0 0 {name=l_N2B_g lab=A1}
N 5460 310 5460 290 {lab=M2A}
C {lab_pin.sym} 5460 290 0 1 {name=l_N2B_d lab=M2A}
N 5460 370 5460 390 {lab=M2B}
C {lab_pin.sym} 5460 390 0 1 {name=l_N2B_s lab=M2B}
N 5460 340 5580 340 {lab=VSS}
C {lab_pin.sym} 5580 340 0 1 {name=l_N2B_b lab=VSS}
T {NAND3 series stack} 5650 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 5440 510 0 0 {name=N2C
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5420 510 0 0 {name=l_N2C_g lab=EN}
N 5460 480 5460 460 {lab=M2B}
C {lab_pin.sym} 5460 460 0 1 {name=l_N2C_d lab=M2B}
N 5460 540 5460 560 {lab=VSS}
C {lab_pin.sym} 5460 560 0 1 {name=l_N2C_s lab=VSS}
N 5460 510 5580 510 {lab=VSS}
C {lab_pin.sym} 5580 510 0 1 {name=l_N2C_b lab=VSS}
T {NAND3 series stack} 5650 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 5920 0 0 0 {name=P2B
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 5900 0 0 0 {name=l_P2B_g lab=A1}
N 5940 30 5940 50 {lab=N2}
C {lab_pin.sym} 5940 50 0 1 {name=l_P2B_d lab=N2}
N 5940 -30 5940 -50 {lab=VDDV}
C {lab_pin.sym} 5940 -50 0 1 {name=l_P2B_s lab=VDDV}
N 5940 0 6060 0 {lab=VDD}
C {lab_pin.sym} 6060 0 0 1 {name=l_P2B_b lab=VDD}
T {NAND3, minimum PMOS} 6130 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6400 0 0 0 {name=P2C
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 6380 0 0 0 {name=l_P2C_g lab=EN}
N 6420 30 6420 50 {lab=N2}
C {lab_pin.sym} 6420 50 0 1 {name=l_P2C_d lab=N2}
N 6420 -30 6420 -50 {lab=VDDV}
C {lab_pin.sym} 6420 -50 0 1 {name=l_P2C_s lab=VDDV}
N 6420 0 6540 0 {lab=VDD}
C {lab_pin.sym} 6540 0 0 1 {name=l_P2C_b lab=VDD}
T {NAND3, minimum PMOS} 6610 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 6880 0 0 0 {name=P2O
model=pfet_01v8
spiceprefix=X
W=1.26
L=0.15
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 6860 0 0 0 {name=l_P2O_g lab=N2}
N 6900 30 6900 50 {lab=P2}
C {lab_pin.sym} 6900 50 0 1 {name=l_P2O_d lab=P2}
N 6900 -30 6900 -50 {lab=VDDV}
C {lab_pin.sym} 6900 -50 0 1 {name=l_P2O_s lab=VDDV}
N 6900 0 7020 0 {lab=VDD}
C {lab_pin.sym} 7020 0 0 1 {name=l_P2O_b lab=VDD}
T {Output inverter for four row
gates and the wire} 7090 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 6880 170 0 0 {name=N2O
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 6860 170 0 0 {name=l_N2O_g lab=N2}
N 6900 140 6900 120 {lab=P2}
C {lab_pin.sym} 6900 120 0 1 {name=l_N2O_d lab=P2}
N 6900 200 6900 220 {lab=VSS}
C {lab_pin.sym} 6900 220 0 1 {name=l_N2O_s lab=VSS}
N 6900 170 7020 170 {lab=VSS}
C {lab_pin.sym} 7020 170 0 1 {name=l_N2O_b lab=VSS}
T {Output inverter for four row
gates and the wire} 7090 145 0 0 0.25 0.25 {}
T {Output P3} 7520 -160 0 0 0.4 0.4 {}
L 4 7520 -120 9320 -120 {}
T {P3 = A1 A0} 7820 -160 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 7560 0 0 0 {name=P3A
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7540 0 0 0 {name=l_P3A_g lab=A0}
N 7580 30 7580 50 {lab=N3}
C {lab_pin.sym} 7580 50 0 1 {name=l_P3A_d lab=N3}
N 7580 -30 7580 -50 {lab=VDDV}
C {lab_pin.sym} 7580 -50 0 1 {name=l_P3A_s lab=VDDV}
N 7580 0 7700 0 {lab=VDD}
C {lab_pin.sym} 7700 0 0 1 {name=l_P3A_b lab=VDD}
T {NAND3, minimum PMOS} 7770 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 7560 170 0 0 {name=N3A
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7540 170 0 0 {name=l_N3A_g lab=A0}
N 7580 140 7580 120 {lab=N3}
C {lab_pin.sym} 7580 120 0 1 {name=l_N3A_d lab=N3}
N 7580 200 7580 220 {lab=M3A}
C {lab_pin.sym} 7580 220 0 1 {name=l_N3A_s lab=M3A}
N 7580 170 7700 170 {lab=VSS}
C {lab_pin.sym} 7700 170 0 1 {name=l_N3A_b lab=VSS}
T {NAND3 series stack} 7770 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 7560 340 0 0 {name=N3B
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7540 340 0 0 {name=l_N3B_g lab=A1}
N 7580 310 7580 290 {lab=M3A}
C {lab_pin.sym} 7580 290 0 1 {name=l_N3B_d lab=M3A}
N 7580 370 7580 390 {lab=M3B}
C {lab_pin.sym} 7580 390 0 1 {name=l_N3B_s lab=M3B}
N 7580 340 7700 340 {lab=VSS}
C {lab_pin.sym} 7700 340 0 1 {name=l_N3B_b lab=VSS}
T {NAND3 series stack} 7770 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 7560 510 0 0 {name=N3C
model=nfet_01v8
spiceprefix=X
W=0.84
L=0.15
ad=0.2436 as=0.2436 pd=2.26 ps=2.26
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 7540 510 0 0 {name=l_N3C_g lab=EN}
N 7580 480 7580 460 {lab=M3B}
C {lab_pin.sym} 7580 460 0 1 {name=l_N3C_d lab=M3B}
N 7580 540 7580 560 {lab=VSS}
C {lab_pin.sym} 7580 560 0 1 {name=l_N3C_s lab=VSS}
N 7580 510 7700 510 {lab=VSS}
C {lab_pin.sym} 7700 510 0 1 {name=l_N3C_b lab=VSS}
T {NAND3 series stack} 7770 485 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 8040 0 0 0 {name=P3B
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 8020 0 0 0 {name=l_P3B_g lab=A1}
N 8060 30 8060 50 {lab=N3}
C {lab_pin.sym} 8060 50 0 1 {name=l_P3B_d lab=N3}
N 8060 -30 8060 -50 {lab=VDDV}
C {lab_pin.sym} 8060 -50 0 1 {name=l_P3B_s lab=VDDV}
N 8060 0 8180 0 {lab=VDD}
C {lab_pin.sym} 8180 0 0 1 {name=l_P3B_b lab=VDD}
T {NAND3, minimum PMOS} 8250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 8520 0 0 0 {name=P3C
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 8500 0 0 0 {name=l_P3C_g lab=EN}
N 8540 30 8540 50 {lab=N3}
C {lab_pin.sym} 8540 50 0 1 {name=l_P3C_d lab=N3}
N 8540 -30 8540 -50 {lab=VDDV}
C {lab_pin.sym} 8540 -50 0 1 {name=l_P3C_s lab=VDDV}
N 8540 0 8660 0 {lab=VDD}
C {lab_pin.sym} 8660 0 0 1 {name=l_P3C_b lab=VDD}
T {NAND3, minimum PMOS} 8730 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 9000 0 0 0 {name=P3O
model=pfet_01v8
spiceprefix=X
W=1.26
L=0.15
ad=0.3654 as=0.3654 pd=3.1 ps=3.1
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 8980 0 0 0 {name=l_P3O_g lab=N3}
N 9020 30 9020 50 {lab=P3}
C {lab_pin.sym} 9020 50 0 1 {name=l_P3O_d lab=P3}
N 9020 -30 9020 -50 {lab=VDDV}
C {lab_pin.sym} 9020 -50 0 1 {name=l_P3O_s lab=VDDV}
N 9020 0 9140 0 {lab=VDD}
C {lab_pin.sym} 9140 0 0 1 {name=l_P3O_b lab=VDD}
T {Output inverter for four row
gates and the wire} 9210 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 9000 170 0 0 {name=N3O
model=nfet_01v8
spiceprefix=X
W=0.64
L=0.15
ad=0.1856 as=0.1856 pd=1.86 ps=1.86
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 8980 170 0 0 {name=l_N3O_g lab=N3}
N 9020 140 9020 120 {lab=P3}
C {lab_pin.sym} 9020 120 0 1 {name=l_N3O_d lab=P3}
N 9020 200 9020 220 {lab=VSS}
C {lab_pin.sym} 9020 220 0 1 {name=l_N3O_s lab=VSS}
N 9020 170 9140 170 {lab=VSS}
C {lab_pin.sym} 9140 170 0 1 {name=l_N3O_b lab=VSS}
T {Output inverter for four row
gates and the wire} 9210 145 0 0 0.25 0.25 {}
