* ==============================================================================
* ammportfile.spice  macro top, 16 x 16 two-port register file
* ==============================================================================

.subckt ammportfile CLK WE WADDR0 WADDR1 WADDR2 WADDR3 WDATA0 WDATA1 WDATA2 WDATA3 WDATA4 WDATA5 WDATA6 WDATA7 WDATA8 WDATA9 WDATA10 WDATA11 WDATA12 WDATA13 WDATA14 WDATA15 RADDR0 RADDR1 RADDR2 RADDR3 SLEEP RESET_N RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 READY VDD VSS

* ------------------------------------------------------------------------------
* Always-on control
* ------------------------------------------------------------------------------

* The sequencer's clock is held high while asleep, so no always-on flop
* toggles in power-down.
Xhold CLK hdr_off VSS VSS VDD VDD seq_clk sky130_fd_sc_hd__or2_1

* SLEEP reaches the sequencer through a delay gate. Its clock comes late
* through the OR gate, and a host flop on CLK at ff changed SLEEP before
* that edge arrived, so the edge captured SLEEP one cycle early.
Xsleepdly SLEEP VSS VSS VDD VDD sleep_seq sky130_fd_sc_hd__dlygate4sd3_1
Xseq seq_clk sleep_seq RESET_N READY clamp_seq hdr_off access VDD VSS ammportfile_seq_cosim

Xclampbuf clamp_seq VSS VSS VDD VDD CLAMP sky130_fd_sc_hd__buf_4
Xhdrbuf hdr_off VSS VSS VDD VDD HDR_GATE sky130_fd_sc_hd__buf_2
Xoffinv access VSS VSS VDD VDD OFF sky130_fd_sc_hd__inv_2

Xheader HDR_GATE VDD VDDV ammportfile_header

* ------------------------------------------------------------------------------
* Clocks and input flops on VDDV
* ------------------------------------------------------------------------------

* The write flops take CLK one buffer later than the write phase gate, so
* at the edge that ends a write the drivers let go of WBL and the enable
* leaves the predecoders before new data and address leave the flops.
Xwdly CLK VSS VSS VDD VDDV wclk_early sky130_fd_sc_hd__clkbuf_1
Xwclk wclk_early VSS VSS VDD VDDV WCLK sky130_fd_sc_hd__clkbuf_4
Xrclk CLK VSS VSS VDD VDDV RCLK sky130_fd_sc_hd__clkbuf_4

* Every write input passes a delay cell ahead of its flop. The flops'
* clock comes through two buffers, later than a host flop on CLK changes
* its output at ff, and without the delay the flops took the next cycle's
* word. The cells sit on VDDV with the clock buffers, so a droop slows both
* sides of the race alike, and they draw nothing in power-down.
Xwedly      WE      VSS VSS VDD VDDV we_dly   sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly0  WADDR0  VSS VSS VDD VDDV wa_dly0  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly1  WADDR1  VSS VSS VDD VDDV wa_dly1  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly2  WADDR2  VSS VSS VDD VDDV wa_dly2  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwaddrdly3  WADDR3  VSS VSS VDD VDDV wa_dly3  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly0  WDATA0  VSS VSS VDD VDDV wd_dly0  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly1  WDATA1  VSS VSS VDD VDDV wd_dly1  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly2  WDATA2  VSS VSS VDD VDDV wd_dly2  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly3  WDATA3  VSS VSS VDD VDDV wd_dly3  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly4  WDATA4  VSS VSS VDD VDDV wd_dly4  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly5  WDATA5  VSS VSS VDD VDDV wd_dly5  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly6  WDATA6  VSS VSS VDD VDDV wd_dly6  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly7  WDATA7  VSS VSS VDD VDDV wd_dly7  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly8  WDATA8  VSS VSS VDD VDDV wd_dly8  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly9  WDATA9  VSS VSS VDD VDDV wd_dly9  sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly10 WDATA10 VSS VSS VDD VDDV wd_dly10 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly11 WDATA11 VSS VSS VDD VDDV wd_dly11 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly12 WDATA12 VSS VSS VDD VDDV wd_dly12 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly13 WDATA13 VSS VSS VDD VDDV wd_dly13 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly14 WDATA14 VSS VSS VDD VDDV wd_dly14 sky130_fd_sc_hd__clkdlybuf4s50_1
Xwdatadly15 WDATA15 VSS VSS VDD VDDV wd_dly15 sky130_fd_sc_hd__clkdlybuf4s50_1

Xwe WCLK we_dly VSS VSS VDD VDDV we_q sky130_fd_sc_hd__dfxtp_1
Xwaddr0 WCLK wa_dly0 VSS VSS VDD VDDV wa0 sky130_fd_sc_hd__dfxtp_1
Xwaddr1 WCLK wa_dly1 VSS VSS VDD VDDV wa1 sky130_fd_sc_hd__dfxtp_1
Xwaddr2 WCLK wa_dly2 VSS VSS VDD VDDV wa2 sky130_fd_sc_hd__dfxtp_1
Xwaddr3 WCLK wa_dly3 VSS VSS VDD VDDV wa3 sky130_fd_sc_hd__dfxtp_1

* Data flops hand their inverse to the inverting write drivers
Xwdata0 WCLK wd_dly0 VSS VSS VDD VDDV wd0 db0 sky130_fd_sc_hd__dfxbp_1
Xwdata1 WCLK wd_dly1 VSS VSS VDD VDDV wd1 db1 sky130_fd_sc_hd__dfxbp_1
Xwdata2 WCLK wd_dly2 VSS VSS VDD VDDV wd2 db2 sky130_fd_sc_hd__dfxbp_1
Xwdata3 WCLK wd_dly3 VSS VSS VDD VDDV wd3 db3 sky130_fd_sc_hd__dfxbp_1
Xwdata4 WCLK wd_dly4 VSS VSS VDD VDDV wd4 db4 sky130_fd_sc_hd__dfxbp_1
Xwdata5 WCLK wd_dly5 VSS VSS VDD VDDV wd5 db5 sky130_fd_sc_hd__dfxbp_1
Xwdata6 WCLK wd_dly6 VSS VSS VDD VDDV wd6 db6 sky130_fd_sc_hd__dfxbp_1
Xwdata7 WCLK wd_dly7 VSS VSS VDD VDDV wd7 db7 sky130_fd_sc_hd__dfxbp_1
Xwdata8 WCLK wd_dly8 VSS VSS VDD VDDV wd8 db8 sky130_fd_sc_hd__dfxbp_1
Xwdata9 WCLK wd_dly9 VSS VSS VDD VDDV wd9 db9 sky130_fd_sc_hd__dfxbp_1
Xwdata10 WCLK wd_dly10 VSS VSS VDD VDDV wd10 db10 sky130_fd_sc_hd__dfxbp_1
Xwdata11 WCLK wd_dly11 VSS VSS VDD VDDV wd11 db11 sky130_fd_sc_hd__dfxbp_1
Xwdata12 WCLK wd_dly12 VSS VSS VDD VDDV wd12 db12 sky130_fd_sc_hd__dfxbp_1
Xwdata13 WCLK wd_dly13 VSS VSS VDD VDDV wd13 db13 sky130_fd_sc_hd__dfxbp_1
Xwdata14 WCLK wd_dly14 VSS VSS VDD VDDV wd14 db14 sky130_fd_sc_hd__dfxbp_1
Xwdata15 WCLK wd_dly15 VSS VSS VDD VDDV wd15 db15 sky130_fd_sc_hd__dfxbp_1

* Write phase timer
* A toggle flop on WCLK stands in for the write address flops, and the
* latch holds its value from before the edge, so their XOR rises one flop
* delay after each edge and falls when CLK falls.
* The delay buffer keeps the next write's drivers off WBL until the last
* row's WWL has fallen. Without it the lead was 0.15 ns at ff, because
* WWL falls 0.4 ns behind WPH there.
Xtoggle WCLK toggle_qn VSS VSS VDD VDDV toggle_q toggle_qn sky130_fd_sc_hd__dfxbp_1
Xtoghold toggle_q CLK VSS VSS VDD VDDV toggle_held sky130_fd_sc_hd__dlxtn_1
Xwtimer toggle_q toggle_held VSS VSS VDD VDDV wtimer sky130_fd_sc_hd__xor2_1
Xwstart wtimer VSS VSS VDD VDDV wstart sky130_fd_sc_hd__clkdlybuf4s25_1

* Write phase
* The phase opens when the timer fires and closes at the next rising edge
* of CLK. CLK falling cannot close it, because the timer falls only after
* CLK has.
Xwopen wstart CLK VSS VSS VDD VDDV wopen sky130_fd_sc_hd__nand2b_1
Xwphase wopen we_q access VSS VSS VDD VDDV wph_raw sky130_fd_sc_hd__and3_1
Xwphbuf wph_raw VSS VSS VDD VDDV WPH sky130_fd_sc_hd__buf_4

* The read address flops sit behind the predecoder on a clock one buffer
* late, and a host flop on CLK still reached them first at ff, so each
* read address input is delayed as well.
Xraddrdly0  RADDR0  VSS VSS VDD VDDV ra_dly0  sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly1  RADDR1  VSS VSS VDD VDDV ra_dly1  sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly2  RADDR2  VSS VSS VDD VDDV ra_dly2  sky130_fd_sc_hd__clkdlybuf4s25_1
Xraddrdly3  RADDR3  VSS VSS VDD VDDV ra_dly3  sky130_fd_sc_hd__clkdlybuf4s25_1

* ------------------------------------------------------------------------------
* Decoders, array and columns
* ------------------------------------------------------------------------------

Xwdec wa0 wa1 wa2 wa3 WPH CLAMP WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 VDD VDDV VSS ammportfile_wdec
Xrdec ra_dly0 ra_dly1 ra_dly2 ra_dly3 RCLK CLAMP RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VDDV VSS ammportfile_rdec

Xarray WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 VDD VDDV VSS ammportfile_array

Xcolumns db0 db1 db2 db3 db4 db5 db6 db7 db8 db9 db10 db11 db12 db13 db14 db15 WPH OFF WBL0 WBL1 WBL2 WBL3 WBL4 WBL5 WBL6 WBL7 WBL8 WBL9 WBL10 WBL11 WBL12 WBL13 WBL14 WBL15 RBL0 RBL1 RBL2 RBL3 RBL4 RBL5 RBL6 RBL7 RBL8 RBL9 RBL10 RBL11 RBL12 RBL13 RBL14 RBL15 RDATA0 RDATA1 RDATA2 RDATA3 RDATA4 RDATA5 RDATA6 RDATA7 RDATA8 RDATA9 RDATA10 RDATA11 RDATA12 RDATA13 RDATA14 RDATA15 VDD VDDV VSS ammportfile_columns

.ends ammportfile
