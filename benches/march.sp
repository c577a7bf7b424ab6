* march.sp  checkerboard march at 100 MHz, write and read in one cycle
* ==============================================================================
* march.sp  checkerboard march at 100 MHz, write and read in one cycle
* ==============================================================================

.include spice/ammportfile.spice
.include spice/ammportfile_array.spice
.include spice/ammportfile_wdec.spice
.include spice/ammportfile_rdec.spice
.include spice/ammportfile_columns.spice
.include spice/ammportfile_seq_cosim.spice
.include benches/ammportfile_host_tb.spice

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

Vdd    vdd    0 {vdd}
Vddtb  vddtb  0 {vdd}
Vclk   clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vreset reset_src 0 pwl(0 0 7n 0 7.1n {vdd})
Vsleep sleep_src 0 0

Xtb clk_src sleep_src reset_src we_src
+ waddr_src0 waddr_src1 waddr_src2 waddr_src3
+ wdata_src0 wdata_src1 wdata_src2 wdata_src3 wdata_src4 wdata_src5 wdata_src6 wdata_src7
+ wdata_src8 wdata_src9 wdata_src10 wdata_src11 wdata_src12 wdata_src13 wdata_src14 wdata_src15
+ raddr_src0 raddr_src1 raddr_src2 raddr_src3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ ready sleep clk vdd vddtb 0 ammportfile_host_tb

* ------------------------------------------------------------------------------
* Traffic
* ------------------------------------------------------------------------------

* Checkerboard, then inverse in a shuffled row order, each word read back 4
* cycles after its write, 36 cycles. The host flops take each input one
* edge ahead of the macro.
.include benches/march_stimulus.spice

* KLU factors the macro's matrix about four times faster than Sparse 1.3
* (run KL1). Its pivot tolerance of 0.1 keeps Newton's iterations at those
* of Sparse 1.3 (run Y8, doc/failures/compact-array-march-cpu.rst).
.options xtrtol=7 klu pivrel=0.1

.param step = 0.2n
.csparam step = {step}

.control
save v(vdd) v(rdata0) v(rdata1) v(rdata2) v(rdata3) v(rdata4) v(rdata5) v(rdata6) v(rdata7)
+ v(rdata8) v(rdata9) v(rdata10) v(rdata11) v(rdata12) v(rdata13) v(rdata14) v(rdata15)
tran 0.25n 385n 0 $&step uic
linearize
set wr_singlescale
set wr_vecnames
let vdd = v(vdd)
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
wrdata march.txt vdd rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7 rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
