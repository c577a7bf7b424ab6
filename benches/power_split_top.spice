* ==============================================================================
* power_split_top.spice  macro top with a zero-volt source per block supply
* ==============================================================================

.subckt ammportfile CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 RADDR0 RADDR1 RADDR2 RADDR3 SLEEP RESET_N RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 READY VDD VSS

* ------------------------------------------------------------------------------
* Block supplies
* ------------------------------------------------------------------------------

Vs_aon   VDD  VDD_AON    0
Vs_hdr   VDD  VDD_HDR    0
Vs_latch VDD  VDD_LATCH  0
Vs_wdecb VDD  VDD_WDEC   0
Vs_rdecb VDD  VDD_RDEC   0
Vs_rx    VDD  VDD_RX     0
Vs_clk   VDDV VDDV_CLK   0
Vs_waf   VDDV VDDV_WAF   0
Vs_wdf   VDDV VDDV_WDF   0
Vs_wph   VDDV VDDV_WPH   0
Vs_wdec  VDDV VDDV_WDEC  0
Vs_rdec  VDDV VDDV_RDEC  0
Vs_read  VDDV VDDV_READ  0
Vs_wdrv  VDDV VDDV_WDRV  0
Vs_rxv   VDDV VDDV_RX    0

* ------------------------------------------------------------------------------
* Always-on control
* ------------------------------------------------------------------------------

* The sequencer's clock is held high while asleep, so no always-on flop
* toggles in power-down.
Xhold CLK hdr_off VSS VSS VDD VDD_AON seq_clk sky130_fd_sc_hd__or2_1

* SLEEP reaches the sequencer through a delay gate. Its clock comes late
* through the OR gate, and a host flop on CLK at ff changed SLEEP before
* that edge arrived, so the edge captured SLEEP one cycle early.
Xsleepdly SLEEP VSS VSS VDD VDD_AON sleep_seq sky130_fd_sc_hd__dlygate4sd3_1
Xseq seq_clk sleep_seq RESET_N READY clamp_seq hdr_off access VDD_AON VSS ammportfile_seq_cosim

Xclampbuf clamp_seq VSS VSS VDD VDD_AON CLAMP sky130_fd_sc_hd__buf_4
Xhdrbuf hdr_off VSS VSS VDD VDD_AON HDR_GATE sky130_fd_sc_hd__buf_2
Xoffinv access VSS VSS VDD VDD_AON OFF sky130_fd_sc_hd__inv_2

Xheader HDR_GATE VDD_HDR VDDV ammportfile_header

* ------------------------------------------------------------------------------
* Clocks and input flops on VDDV
* ------------------------------------------------------------------------------

* The write flops take CLK one buffer later than the write phase gate, so
* at the edge that ends a write the drivers let go of WBL and the enable
* leaves the predecoders before new data and address leave the flops.
Xwdly CLK VSS VSS VDD VDDV_CLK wclk_early sky130_fd_sc_hd__clkbuf_1
Xwclk wclk_early VSS VSS VDD VDDV_CLK WCLK sky130_fd_sc_hd__clkbuf_4
Xrclk CLK VSS VSS VDD VDDV_CLK RCLK sky130_fd_sc_hd__clkbuf_4

* Every write input passes a delay cell ahead of its flop, on its flops'
* supply
Xwedly      WE      VSS VSS VDD VDDV_WAF we_dly   sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly0  WADDR0  VSS VSS VDD VDDV_WAF wa_dly0  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly1  WADDR1  VSS VSS VDD VDDV_WAF wa_dly1  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly2  WADDR2  VSS VSS VDD VDDV_WAF wa_dly2  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly3  WADDR3  VSS VSS VDD VDDV_WAF wa_dly3  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly0  WDATA0  VSS VSS VDD VDDV_WDF wd_dly0  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly1  WDATA1  VSS VSS VDD VDDV_WDF wd_dly1  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly2  WDATA2  VSS VSS VDD VDDV_WDF wd_dly2  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly3  WDATA3  VSS VSS VDD VDDV_WDF wd_dly3  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly4  WDATA4  VSS VSS VDD VDDV_WDF wd_dly4  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly5  WDATA5  VSS VSS VDD VDDV_WDF wd_dly5  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly6  WDATA6  VSS VSS VDD VDDV_WDF wd_dly6  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly7  WDATA7  VSS VSS VDD VDDV_WDF wd_dly7  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly8  WDATA8  VSS VSS VDD VDDV_WDF wd_dly8  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly9  WDATA9  VSS VSS VDD VDDV_WDF wd_dly9  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly10 WDATA10 VSS VSS VDD VDDV_WDF wd_dly10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly11 WDATA11 VSS VSS VDD VDDV_WDF wd_dly11 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly12 WDATA12 VSS VSS VDD VDDV_WDF wd_dly12 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly13 WDATA13 VSS VSS VDD VDDV_WDF wd_dly13 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly14 WDATA14 VSS VSS VDD VDDV_WDF wd_dly14 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly15 WDATA15 VSS VSS VDD VDDV_WDF wd_dly15 sky130_fd_sc_hd__clkdlybuf4s50_1

Xwe WCLK we_dly VSS VSS VDD VDDV_WAF we_q sky130_fd_sc_hd__dfxtp_1
Xwaddr0 WCLK wa_dly0 VSS VSS VDD VDDV_WAF wa0 sky130_fd_sc_hd__dfxtp_1
Xwaddr1 WCLK wa_dly1 VSS VSS VDD VDDV_WAF wa1 sky130_fd_sc_hd__dfxtp_1
Xwaddr2 WCLK wa_dly2 VSS VSS VDD VDDV_WAF wa2 sky130_fd_sc_hd__dfxtp_1
Xwaddr3 WCLK wa_dly3 VSS VSS VDD VDDV_WAF wa3 sky130_fd_sc_hd__dfxtp_1

* Data flops hand their inverse to the inverting write drivers
Xwdata0 WCLK wd_dly0 VSS VSS VDD VDDV_WDF wd0 db0 sky130_fd_sc_hd__dfxbp_1
Xwdata1 WCLK wd_dly1 VSS VSS VDD VDDV_WDF wd1 db1 sky130_fd_sc_hd__dfxbp_1
Xwdata2 WCLK wd_dly2 VSS VSS VDD VDDV_WDF wd2 db2 sky130_fd_sc_hd__dfxbp_1
Xwdata3 WCLK wd_dly3 VSS VSS VDD VDDV_WDF wd3 db3 sky130_fd_sc_hd__dfxbp_1
Xwdata4 WCLK wd_dly4 VSS VSS VDD VDDV_WDF wd4 db4 sky130_fd_sc_hd__dfxbp_1
Xwdata5 WCLK wd_dly5 VSS VSS VDD VDDV_WDF wd5 db5 sky130_fd_sc_hd__dfxbp_1
Xwdata6 WCLK wd_dly6 VSS VSS VDD VDDV_WDF wd6 db6 sky130_fd_sc_hd__dfxbp_1
Xwdata7 WCLK wd_dly7 VSS VSS VDD VDDV_WDF wd7 db7 sky130_fd_sc_hd__dfxbp_1
Xwdata8 WCLK wd_dly8 VSS VSS VDD VDDV_WDF wd8 db8 sky130_fd_sc_hd__dfxbp_1
Xwdata9 WCLK wd_dly9 VSS VSS VDD VDDV_WDF wd9 db9 sky130_fd_sc_hd__dfxbp_1
Xwdata10 WCLK wd_dly10 VSS VSS VDD VDDV_WDF wd10 db10 sky130_fd_sc_hd__dfxbp_1
Xwdata11 WCLK wd_dly11 VSS VSS VDD VDDV_WDF wd11 db11 sky130_fd_sc_hd__dfxbp_1
Xwdata12 WCLK wd_dly12 VSS VSS VDD VDDV_WDF wd12 db12 sky130_fd_sc_hd__dfxbp_1
Xwdata13 WCLK wd_dly13 VSS VSS VDD VDDV_WDF wd13 db13 sky130_fd_sc_hd__dfxbp_1
Xwdata14 WCLK wd_dly14 VSS VSS VDD VDDV_WDF wd14 db14 sky130_fd_sc_hd__dfxbp_1
Xwdata15 WCLK wd_dly15 VSS VSS VDD VDDV_WDF wd15 db15 sky130_fd_sc_hd__dfxbp_1

* Write phase timer
* A toggle flop on WCLK stands in for the write address flops, and the
* latch holds its value from before the edge, so their XOR rises one flop
* delay after each edge and falls when CLK falls.
* The delay buffer keeps the next write's drivers off WBL until the last
* row's WWL has fallen. Without it the lead was 0.15 ns at ff, because
* WWL falls 0.4 ns behind WPH there.
Xtoggle WCLK toggle_qn VSS VSS VDD VDDV_WPH toggle_q toggle_qn sky130_fd_sc_hd__dfxbp_1
Xtoghold toggle_q CLK VSS VSS VDD VDDV_WPH toggle_held sky130_fd_sc_hd__dlxtn_1
Xwtimer toggle_q toggle_held VSS VSS VDD VDDV_WPH wtimer sky130_fd_sc_hd__xor2_1
Xwstart wtimer VSS VSS VDD VDDV_WPH wstart sky130_fd_sc_hd__clkdlybuf4s25_1

* Write phase
* The phase opens when the timer fires and closes at the next rising edge
* of CLK. CLK falling cannot close it, because the timer falls only after
* CLK has.
Xwopen wstart CLK VSS VSS VDD VDDV_WPH wopen sky130_fd_sc_hd__nand2b_1
Xwphase wopen we_q access VSS VSS VDD VDDV_WPH wph_raw sky130_fd_sc_hd__and3_1
Xwphbuf wph_raw VSS VSS VDD VDDV_WPH WPH sky130_fd_sc_hd__buf_4

* Read address delays, charged to the read decoder
Xraddrdly0  RADDR0  VSS VSS VDD VDDV_RDEC ra_dly0  sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly1  RADDR1  VSS VSS VDD VDDV_RDEC ra_dly1  sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly2  RADDR2  VSS VSS VDD VDDV_RDEC ra_dly2  sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly3  RADDR3  VSS VSS VDD VDDV_RDEC ra_dly3  sky130_fd_sc_hd__clkdlybuf4s25_1

* ------------------------------------------------------------------------------
* Decoders, array and columns
* ------------------------------------------------------------------------------

Xwdec wa0 wa1 wa2 wa3 WPH CLAMP WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD_WDEC VDDV_WDEC VSS ammportfile_wdec
Xrdec ra_dly0 ra_dly1 ra_dly2 ra_dly3 RCLK CLAMP RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD_RDEC VDDV_RDEC VSS ammportfile_rdec

Xarray WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD_LATCH VDDV_READ VSS ammportfile_array

Xwdrv0 db0 WPH WBL0 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv1 db1 WPH WBL1 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv2 db2 WPH WBL2 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv3 db3 WPH WBL3 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv4 db4 WPH WBL4 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv5 db5 WPH WBL5 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv6 db6 WPH WBL6 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv7 db7 WPH WBL7 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv8 db8 WPH WBL8 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv9 db9 WPH WBL9 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv10 db10 WPH WBL10 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv11 db11 WPH WBL11 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv12 db12 WPH WBL12 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv13 db13 WPH WBL13 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv14 db14 WPH WBL14 VDD VDDV_WDRV VSS ammportfile_wdrv
Xwdrv15 db15 WPH WBL15 VDD VDDV_WDRV VSS ammportfile_wdrv
Xrx0 RBL0 OFF RDATA0 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx1 RBL1 OFF RDATA1 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx2 RBL2 OFF RDATA2 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx3 RBL3 OFF RDATA3 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx4 RBL4 OFF RDATA4 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx5 RBL5 OFF RDATA5 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx6 RBL6 OFF RDATA6 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx7 RBL7 OFF RDATA7 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx8 RBL8 OFF RDATA8 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx9 RBL9 OFF RDATA9 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx10 RBL10 OFF RDATA10 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx11 RBL11 OFF RDATA11 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx12 RBL12 OFF RDATA12 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx13 RBL13 OFF RDATA13 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx14 RBL14 OFF RDATA14 VDD_RX VDDV_RX VSS ammportfile_rx
Xrx15 RBL15 OFF RDATA15 VDD_RX VDDV_RX VSS ammportfile_rx

.ends ammportfile
