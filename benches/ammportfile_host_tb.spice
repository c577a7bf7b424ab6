* ==============================================================================
* ammportfile_host_tb.spice  bench harness with inputs from host flops
* ==============================================================================

* Named from this file's folder, so that decks that include this harness by
* an absolute path (the model bench) find it too.
.include ammportfile_loads.spice

.subckt ammportfile_host_tb CLK_SRC SLEEP_SRC RESET_SRC WE_SRC WADDR_SRC0 WADDR_SRC1 WADDR_SRC2 WADDR_SRC3 WDATA_SRC0 WDATA_SRC1 WDATA_SRC2 WDATA_SRC3 WDATA_SRC4 WDATA_SRC5 WDATA_SRC6 WDATA_SRC7 WDATA_SRC8 WDATA_SRC9 WDATA_SRC10 WDATA_SRC11 WDATA_SRC12 WDATA_SRC13 WDATA_SRC14 WDATA_SRC15 RADDR_SRC0 RADDR_SRC1 RADDR_SRC2 RADDR_SRC3 RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 READY SLEEP CLK VDD VDDTB VSS

* Every input but RESET_N comes from a host flop on CLK, so a hold race
* between the host's clock-to-Q and the macro's input flops shows here.
Xclkbuf CLK_SRC VSS VSS VDDTB VDDTB CLK sky130_fd_sc_hd__clkbuf_4
Xresetbuf RESET_SRC VSS VSS VDDTB VDDTB RESET_N sky130_fd_sc_hd__buf_2

* Host flops
Xweflop CLK WE_SRC VSS VSS VDDTB VDDTB WE sky130_fd_sc_hd__dfxtp_1
Xwaddrflop0 CLK WADDR_SRC0 VSS VSS VDDTB VDDTB WADDR0 sky130_fd_sc_hd__dfxtp_1
Xwaddrflop1 CLK WADDR_SRC1 VSS VSS VDDTB VDDTB WADDR1 sky130_fd_sc_hd__dfxtp_1
Xwaddrflop2 CLK WADDR_SRC2 VSS VSS VDDTB VDDTB WADDR2 sky130_fd_sc_hd__dfxtp_1
Xwaddrflop3 CLK WADDR_SRC3 VSS VSS VDDTB VDDTB WADDR3 sky130_fd_sc_hd__dfxtp_1
Xwdataflop0 CLK WDATA_SRC0 VSS VSS VDDTB VDDTB WDATA0 sky130_fd_sc_hd__dfxtp_1
Xwdataflop1 CLK WDATA_SRC1 VSS VSS VDDTB VDDTB WDATA1 sky130_fd_sc_hd__dfxtp_1
Xwdataflop2 CLK WDATA_SRC2 VSS VSS VDDTB VDDTB WDATA2 sky130_fd_sc_hd__dfxtp_1
Xwdataflop3 CLK WDATA_SRC3 VSS VSS VDDTB VDDTB WDATA3 sky130_fd_sc_hd__dfxtp_1
Xwdataflop4 CLK WDATA_SRC4 VSS VSS VDDTB VDDTB WDATA4 sky130_fd_sc_hd__dfxtp_1
Xwdataflop5 CLK WDATA_SRC5 VSS VSS VDDTB VDDTB WDATA5 sky130_fd_sc_hd__dfxtp_1
Xwdataflop6 CLK WDATA_SRC6 VSS VSS VDDTB VDDTB WDATA6 sky130_fd_sc_hd__dfxtp_1
Xwdataflop7 CLK WDATA_SRC7 VSS VSS VDDTB VDDTB WDATA7 sky130_fd_sc_hd__dfxtp_1
Xwdataflop8 CLK WDATA_SRC8 VSS VSS VDDTB VDDTB WDATA8 sky130_fd_sc_hd__dfxtp_1
Xwdataflop9 CLK WDATA_SRC9 VSS VSS VDDTB VDDTB WDATA9 sky130_fd_sc_hd__dfxtp_1
Xwdataflop10 CLK WDATA_SRC10 VSS VSS VDDTB VDDTB WDATA10 sky130_fd_sc_hd__dfxtp_1
Xwdataflop11 CLK WDATA_SRC11 VSS VSS VDDTB VDDTB WDATA11 sky130_fd_sc_hd__dfxtp_1
Xwdataflop12 CLK WDATA_SRC12 VSS VSS VDDTB VDDTB WDATA12 sky130_fd_sc_hd__dfxtp_1
Xwdataflop13 CLK WDATA_SRC13 VSS VSS VDDTB VDDTB WDATA13 sky130_fd_sc_hd__dfxtp_1
Xwdataflop14 CLK WDATA_SRC14 VSS VSS VDDTB VDDTB WDATA14 sky130_fd_sc_hd__dfxtp_1
Xwdataflop15 CLK WDATA_SRC15 VSS VSS VDDTB VDDTB WDATA15 sky130_fd_sc_hd__dfxtp_1
Xraddrflop0 CLK RADDR_SRC0 VSS VSS VDDTB VDDTB RADDR0 sky130_fd_sc_hd__dfxtp_1
Xraddrflop1 CLK RADDR_SRC1 VSS VSS VDDTB VDDTB RADDR1 sky130_fd_sc_hd__dfxtp_1
Xraddrflop2 CLK RADDR_SRC2 VSS VSS VDDTB VDDTB RADDR2 sky130_fd_sc_hd__dfxtp_1
Xraddrflop3 CLK RADDR_SRC3 VSS VSS VDDTB VDDTB RADDR3 sky130_fd_sc_hd__dfxtp_1

* The SLEEP flop is reset with the macro, because a flop that powers up
* holding a one put the macro to sleep at the first edge after reset.
Xsleepflop CLK SLEEP_SRC RESET_N VSS VSS VDDTB VDDTB SLEEP sky130_fd_sc_hd__dfrtp_1

* Macro
Xdut CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 RADDR0 RADDR1 RADDR2 RADDR3 SLEEP RESET_N RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 READY VDD VSS ammportfile

* RDATA loads (benches/ammportfile_loads.spice)
Xloads CLK RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 READY VDDTB VSS ammportfile_loads

.ends ammportfile_host_tb
