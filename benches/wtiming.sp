* wtiming.sp  write pulse width, release and start margins
* ==============================================================================
* wtiming.sp  write pulse width, release and start margins
* ==============================================================================

.include spice/ammportfile.spice
.include spice/ammportfile_array.spice
.include spice/ammportfile_wdec.spice
.include spice/ammportfile_rdec.spice
.include spice/ammportfile_columns.spice
.include spice/ammportfile_seq_cosim.spice
.include benches/ammportfile_tb.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vdd    vdd       0 {vdd}
Vddtb  vddtb     0 {vdd}
Vclk   clk_src   0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vreset reset_src 0 pwl(0 0 7n 0 7.1n {vdd})
Vsleep sleep_src 0 0

* Even and odd data bits share a source each
Xtb clk_src clk_src sleep_src reset_src we_src
+ waddr_src0 waddr_src1 waddr_src2 waddr_src3
+ wd_even wd_odd wd_even wd_odd wd_even wd_odd wd_even wd_odd
+ wd_even wd_odd wd_even wd_odd wd_even wd_odd wd_even wd_odd
+ raddr_src0 raddr_src1 raddr_src2 raddr_src3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ ready sleep clk vdd vddtb 0 ammportfile_tb

* ------------------------------------------------------------------------------
* Writes
* ------------------------------------------------------------------------------

* The 25 ns edge is the first access. It writes 0x5555 into row 0 (A),
* and its pulse is the shortest, because it waits for the sequencer's
* access flop as well as the timer. The 35 ns edge writes 0xAAAA into
* row 15 (B), so every WBL flips between the two writes. The address starts
* at row 15 and moves to row 5 at the 45 ns edge without a write, so every
* address bit flips at the start of both writes and at the end of the
* second. Inputs change 1 ns after the edge before the one that takes them.
Vwe     we_src     0 pwl(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0)
Vwaddr0 waddr_src0 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd})
Vwaddr1 waddr_src1 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
Vwaddr2 waddr_src2 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd})
Vwaddr3 waddr_src3 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
Vwdeven wd_even    0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
Vwdodd  wd_odd     0 pwl(0 0 26n 0 26.1n {vdd})

* ------------------------------------------------------------------------------
* Read beside the writes
* ------------------------------------------------------------------------------

* Row 7 holds 0xFFFF and row 8 0x0000, and the read moves between them at
* every edge from the first access, so every RBL and receiver switches in
* both write cycles and every RDATA in B's. B reads the ones, so all 16 RBL
* rise from VDDV as A's WWL falls. Every RADDR bit flips at each move.
* RADDR changes 1 ns after the edge before the one that takes it, with the
* write inputs, so its predecoders switch beside the write address as they
* do when a host flop drives both. Changing it 5 ns after the edge gave
* 4 mV less droop.
Vraddr0 raddr_src0 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
Vraddr1 raddr_src1 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
Vraddr2 raddr_src2 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0)
Vraddr3 raddr_src3 0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd})

.include benches/wtiming_stimulus.spice

* KLU factors the macro's matrix about four times faster than Sparse 1.3
* (run KL1). Its pivot tolerance of 0.1 keeps Newton's iterations at those
* of Sparse 1.3 (run Y8, doc/failures/compact-array-march-cpu.rst).
.options xtrtol=7 klu pivrel=0.1

.control
save v(clk) v(vdd) v(xtb.xdut.vddv) v(xtb.xdut.wwl0) v(xtb.xdut.wwl15)
+ v(xtb.xdut.wph) v(xtb.xdut.xcolumns.xwdrv0.enb) v(xtb.xdut.wbl0)
+ v(xtb.xdut.wbl1) v(xtb.xdut.wbl2) v(xtb.xdut.wbl3) v(xtb.xdut.wbl4)
+ v(xtb.xdut.wbl5) v(xtb.xdut.wbl6) v(xtb.xdut.wbl7) v(xtb.xdut.wbl8)
+ v(xtb.xdut.wbl9) v(xtb.xdut.wbl10) v(xtb.xdut.wbl11) v(xtb.xdut.wbl12)
+ v(xtb.xdut.wbl13) v(xtb.xdut.wbl14) v(xtb.xdut.wbl15) v(xtb.xdut.wa0)
+ v(xtb.xdut.wa1) v(xtb.xdut.wa2) v(xtb.xdut.wa3) v(xtb.xdut.xwdec.xlow.a0b)
+ v(xtb.xdut.xwdec.xlow.a1b) v(xtb.xdut.xwdec.xhigh.a0b)
+ v(xtb.xdut.xwdec.xhigh.a1b) v(xtb.xdut.xarray.xr0c1_q)
+ v(xtb.xdut.xarray.xr0c3_q) v(xtb.xdut.xarray.xr0c5_q)
+ v(xtb.xdut.xarray.xr0c7_q) v(xtb.xdut.xarray.xr0c9_q)
+ v(xtb.xdut.xarray.xr0c11_q) v(xtb.xdut.xarray.xr0c13_q)
+ v(xtb.xdut.xarray.xr0c15_q) v(xtb.xdut.wwl1) v(xtb.xdut.wwl2)
+ v(xtb.xdut.wwl3) v(xtb.xdut.wwl4) v(xtb.xdut.wwl5) v(xtb.xdut.wwl6)
+ v(xtb.xdut.wwl7) v(xtb.xdut.wwl8) v(xtb.xdut.wwl9) v(xtb.xdut.wwl10)
+ v(xtb.xdut.wwl11) v(xtb.xdut.wwl12) v(xtb.xdut.wwl13) v(xtb.xdut.wwl14)
+ v(xtb.xdut.rbl0) v(xtb.xdut.rbl1) v(xtb.xdut.rbl2) v(xtb.xdut.rbl3)
+ v(xtb.xdut.rbl4) v(xtb.xdut.rbl5) v(xtb.xdut.rbl6) v(xtb.xdut.rbl7)
+ v(xtb.xdut.rbl8) v(xtb.xdut.rbl9) v(xtb.xdut.rbl10) v(xtb.xdut.rbl11)
+ v(xtb.xdut.rbl12) v(xtb.xdut.rbl13) v(xtb.xdut.rbl14) v(xtb.xdut.rbl15)
+ v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6)
+ v(rdata7) v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13)
+ v(rdata14) v(rdata15)
* B's WWL falls 2 ns after the last edge at ss, so the run goes on 3 ns
tran 10p 48n 0 0.1n uic
linearize
set wr_singlescale
set wr_vecnames

* Row 0 is A and row 15 is B. The cells of A written to zero are its odd
* bits, and the address is taken where it meets the enable in the
* predecoders.
let clk = v(clk)
let vdd = v(vdd)
let vddv = v(xtb.xdut.vddv)
let wwla = v(xtb.xdut.wwl0)
let wwlb = v(xtb.xdut.wwl15)
let en = v(xtb.xdut.wph)
let enb = v(xtb.xdut.xcolumns.xwdrv0.enb)
let wbl0 = v(xtb.xdut.wbl0)
let wbl1 = v(xtb.xdut.wbl1)
let wbl2 = v(xtb.xdut.wbl2)
let wbl3 = v(xtb.xdut.wbl3)
let wbl4 = v(xtb.xdut.wbl4)
let wbl5 = v(xtb.xdut.wbl5)
let wbl6 = v(xtb.xdut.wbl6)
let wbl7 = v(xtb.xdut.wbl7)
let wbl8 = v(xtb.xdut.wbl8)
let wbl9 = v(xtb.xdut.wbl9)
let wbl10 = v(xtb.xdut.wbl10)
let wbl11 = v(xtb.xdut.wbl11)
let wbl12 = v(xtb.xdut.wbl12)
let wbl13 = v(xtb.xdut.wbl13)
let wbl14 = v(xtb.xdut.wbl14)
let wbl15 = v(xtb.xdut.wbl15)
let addr0 = v(xtb.xdut.wa0)
let addr1 = v(xtb.xdut.wa1)
let addr2 = v(xtb.xdut.wa2)
let addr3 = v(xtb.xdut.wa3)
let addr4 = v(xtb.xdut.xwdec.xlow.a0b)
let addr5 = v(xtb.xdut.xwdec.xlow.a1b)
let addr6 = v(xtb.xdut.xwdec.xhigh.a0b)
let addr7 = v(xtb.xdut.xwdec.xhigh.a1b)
let qzero0 = v(xtb.xdut.xarray.xr0c1_q)
let qzero1 = v(xtb.xdut.xarray.xr0c3_q)
let qzero2 = v(xtb.xdut.xarray.xr0c5_q)
let qzero3 = v(xtb.xdut.xarray.xr0c7_q)
let qzero4 = v(xtb.xdut.xarray.xr0c9_q)
let qzero5 = v(xtb.xdut.xarray.xr0c11_q)
let qzero6 = v(xtb.xdut.xarray.xr0c13_q)
let qzero7 = v(xtb.xdut.xarray.xr0c15_q)
let idle0 = v(xtb.xdut.wwl1)
let idle1 = v(xtb.xdut.wwl2)
let idle2 = v(xtb.xdut.wwl3)
let idle3 = v(xtb.xdut.wwl4)
let idle4 = v(xtb.xdut.wwl5)
let idle5 = v(xtb.xdut.wwl6)
let idle6 = v(xtb.xdut.wwl7)
let idle7 = v(xtb.xdut.wwl8)
let idle8 = v(xtb.xdut.wwl9)
let idle9 = v(xtb.xdut.wwl10)
let idle10 = v(xtb.xdut.wwl11)
let idle11 = v(xtb.xdut.wwl12)
let idle12 = v(xtb.xdut.wwl13)
let idle13 = v(xtb.xdut.wwl14)
let rbl0 = v(xtb.xdut.rbl0)
let rbl1 = v(xtb.xdut.rbl1)
let rbl2 = v(xtb.xdut.rbl2)
let rbl3 = v(xtb.xdut.rbl3)
let rbl4 = v(xtb.xdut.rbl4)
let rbl5 = v(xtb.xdut.rbl5)
let rbl6 = v(xtb.xdut.rbl6)
let rbl7 = v(xtb.xdut.rbl7)
let rbl8 = v(xtb.xdut.rbl8)
let rbl9 = v(xtb.xdut.rbl9)
let rbl10 = v(xtb.xdut.rbl10)
let rbl11 = v(xtb.xdut.rbl11)
let rbl12 = v(xtb.xdut.rbl12)
let rbl13 = v(xtb.xdut.rbl13)
let rbl14 = v(xtb.xdut.rbl14)
let rbl15 = v(xtb.xdut.rbl15)
let rdata0 = v(rdata0)
let rdata1 = v(rdata1)
let rdata2 = v(rdata2)
let rdata3 = v(rdata3)
let rdata4 = v(rdata4)
let rdata5 = v(rdata5)
let rdata6 = v(rdata6)
let rdata7 = v(rdata7)
let rdata8 = v(rdata8)
let rdata9 = v(rdata9)
let rdata10 = v(rdata10)
let rdata11 = v(rdata11)
let rdata12 = v(rdata12)
let rdata13 = v(rdata13)
let rdata14 = v(rdata14)
let rdata15 = v(rdata15)
wrdata wtiming.txt clk vdd vddv wwla wwlb en enb wbl0 wbl1 wbl2 wbl3 wbl4 wbl5
+ wbl6 wbl7 wbl8 wbl9 wbl10 wbl11 wbl12 wbl13 wbl14 wbl15 addr0 addr1 addr2
+ addr3 addr4 addr5 addr6 addr7 qzero0 qzero1 qzero2 qzero3 qzero4 qzero5
+ qzero6 qzero7 idle0 idle1 idle2 idle3 idle4 idle5 idle6 idle7 idle8 idle9
+ idle10 idle11 idle12 idle13
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13
+ rbl14 rbl15
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9
+ rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
