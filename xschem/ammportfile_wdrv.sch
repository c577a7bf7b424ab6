v {xschem version=3.4.7 file_version=1.2
* ======================================================================
* ammportfile_wdrv.sch  write bit line driver, gated by EN
* ======================================================================
}
G {}
K {}
V {}
S {}
E {}
T {Ports} -420 -160 0 0 0.4 0.4 {}
L 4 -420 -120 -160 -120 {}
C {ipin.sym} -300 -80 0 0 {name=p_DB lab=DB}
C {ipin.sym} -300 -40 0 0 {name=p_EN lab=EN}
C {opin.sym} -380 0 0 0 {name=p_WBL lab=WBL}
C {iopin.sym} -380 40 0 0 {name=p_VDD lab=VDD}
C {iopin.sym} -380 80 0 0 {name=p_VDDV lab=VDDV}
C {iopin.sym} -380 120 0 0 {name=p_VSS lab=VSS}
T {Enable inverter} 0 -160 0 0 0.4 0.4 {}
L 4 0 -120 360 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=PE
model=pfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 0 0 0 {name=l_PE_g lab=EN}
N 60 30 60 50 {lab=ENB}
C {lab_pin.sym} 60 50 0 1 {name=l_PE_d lab=ENB}
N 60 -30 60 -50 {lab=VDDV}
C {lab_pin.sym} 60 -50 0 1 {name=l_PE_s lab=VDDV}
N 60 0 180 0 {lab=VDD}
C {lab_pin.sym} 180 0 0 1 {name=l_PE_b lab=VDD}
T {Minimum enable inverter} 250 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 170 0 0 {name=NE
model=nfet_01v8
spiceprefix=X
W=0.42
L=0.15
ad=0.1218 as=0.1218 pd=1.42 ps=1.42
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 20 170 0 0 {name=l_NE_g lab=EN}
N 60 140 60 120 {lab=ENB}
C {lab_pin.sym} 60 120 0 1 {name=l_NE_d lab=ENB}
N 60 200 60 220 {lab=VSS}
C {lab_pin.sym} 60 220 0 1 {name=l_NE_s lab=VSS}
N 60 170 180 170 {lab=VSS}
C {lab_pin.sym} 180 170 0 1 {name=l_NE_b lab=VSS}
T {Minimum enable inverter} 250 145 0 0 0.25 0.25 {}
T {Bit line driver} 680 -160 0 0 0.4 0.4 {}
L 4 680 -120 1040 -120 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=P1
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
ad=0.58 as=0.58 pd=4.58 ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 700 0 0 0 {name=l_P1_g lab=ENB}
N 740 30 740 50 {lab=PS}
C {lab_pin.sym} 740 50 0 1 {name=l_P1_d lab=PS}
N 740 -30 740 -50 {lab=VDDV}
C {lab_pin.sym} 740 -50 0 1 {name=l_P1_s lab=VDDV}
N 740 0 860 0 {lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l_P1_b lab=VDD}
T {Pull-up stack writes a one
onto the bit line inside the
write phase} 930 -25 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 170 0 0 {name=P2
model=pfet_01v8
spiceprefix=X
W=2
L=0.15
ad=0.58 as=0.58 pd=4.58 ps=4.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 700 170 0 0 {name=l_P2_g lab=DB}
N 740 200 740 220 {lab=WBL}
C {lab_pin.sym} 740 220 0 1 {name=l_P2_d lab=WBL}
N 740 140 740 120 {lab=PS}
C {lab_pin.sym} 740 120 0 1 {name=l_P2_s lab=PS}
N 740 170 860 170 {lab=VDD}
C {lab_pin.sym} 860 170 0 1 {name=l_P2_b lab=VDD}
T {Pull-up stack writes a one
onto the bit line inside the
write phase} 930 145 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 340 0 0 {name=N2
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
ad=0.29 as=0.29 pd=2.58 ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 700 340 0 0 {name=l_N2_g lab=DB}
N 740 310 740 290 {lab=WBL}
C {lab_pin.sym} 740 290 0 1 {name=l_N2_d lab=WBL}
N 740 370 740 390 {lab=NS}
C {lab_pin.sym} 740 390 0 1 {name=l_N2_s lab=NS}
N 740 340 860 340 {lab=VSS}
C {lab_pin.sym} 860 340 0 1 {name=l_N2_b lab=VSS}
T {Pull-down stack} 930 315 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 510 0 0 {name=N1
model=nfet_01v8
spiceprefix=X
W=1
L=0.15
ad=0.29 as=0.29 pd=2.58 ps=2.58
format="@spiceprefix@name @pinlist sky130_fd_pr__@model w=@W l=@L ad=@ad as=@as pd=@pd ps=@ps"}
C {lab_pin.sym} 700 510 0 0 {name=l_N1_g lab=EN}
N 740 480 740 460 {lab=NS}
C {lab_pin.sym} 740 460 0 1 {name=l_N1_d lab=NS}
N 740 540 740 560 {lab=VSS}
C {lab_pin.sym} 740 560 0 1 {name=l_N1_s lab=VSS}
N 740 510 860 510 {lab=VSS}
C {lab_pin.sym} 860 510 0 1 {name=l_N1_b lab=VSS}
T {Pull-down stack} 930 485 0 0 0.25 0.25 {}
