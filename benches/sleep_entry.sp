* sleep_entry.sp  power-down entered from full activity, VDDV left to settle
* ==============================================================================
* sleep_entry.sp  power-down entered from full activity, VDDV left to settle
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

Xtb clk_src clk_src sleep_src reset_src we_src
+ waddr_src0 waddr_src1 0 0
+ wdata_even wdata_odd wdata_even wdata_odd wdata_even wdata_odd wdata_even wdata_odd
+ wdata_even wdata_odd wdata_even wdata_odd wdata_even wdata_odd wdata_even wdata_odd
+ raddr_src0 raddr_src1 0 vddtb
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ ready sleep clk vdd vddtb 0 ammportfile_tb

* ------------------------------------------------------------------------------
* Traffic, then power-down
* ------------------------------------------------------------------------------

* Rows 0 to 3 are written with the checkerboard and its inverse while rows
* 8 to 11 are read, at the edges of 25 to 55 ns. Inputs change 1 ns after
* the edge before the one that captures them. SLEEP is launched at 56 ns,
* so READY falls at 75 ns and the header turns off at 95 ns.
Vwe     we_src     0 pwl(0 0 16n 0 16.1n {vdd} 56n {vdd} 56.1n 0)
Vwaddr0 waddr_src0 0 pwl(0 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd} 56n {vdd} 56.1n 0)
Vwaddr1 waddr_src1 0 pwl(0 0 36n 0 36.1n {vdd} 56n {vdd} 56.1n 0)
Vwdeven wdata_even 0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0 36n 0 36.1n {vdd} 46n {vdd} 46.1n 0)
Vwdodd  wdata_odd  0 pwl(0 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd} 56n {vdd} 56.1n 0)
Vraddr0 raddr_src0 0 pwl(0 0 26n 0 26.1n {vdd} 36n {vdd} 36.1n 0 46n 0 46.1n {vdd} 56n {vdd} 56.1n 0)
Vraddr1 raddr_src1 0 pwl(0 0 36n 0 36.1n {vdd} 56n {vdd} 56.1n 0)
Vsleep  sleep_src  0 pwl(0 0 56n 0 56.1n {vdd})

* Sequencer leakage from the kit's ff_100C_1v95 Liberty, as in sleep.sp
.param seq_leakage = {182.2n / 1.95}
.csparam seq_leakage_a = {seq_leakage}

* KLU factors the macro's matrix about four times faster than Sparse 1.3
* (run KL1). Its pivot tolerance of 0.1 keeps Newton's iterations at those
* of Sparse 1.3 (run Y8, doc/failures/compact-array-march-cpu.rst).
.options xtrtol=7 klu pivrel=0.1

.control
save i(vdd) v(xtb.xdut.vddv)
tran 1n 4u 0 2n uic
meas tran vddv_100ns_v  find v(xtb.xdut.vddv) at=100n
meas tran vddv_500ns_v  find v(xtb.xdut.vddv) at=500n
meas tran vddv_1us_v    find v(xtb.xdut.vddv) at=1u
meas tran vddv_2us_v    find v(xtb.xdut.vddv) at=2u
meas tran vddv_3us_v    find v(xtb.xdut.vddv) at=3u
meas tran vddv_4us_v    find v(xtb.xdut.vddv) at=4u
meas tran i_last avg i(vdd) from=3.8u to=4u
let vddv_last_drift_v = abs(vddv_4us_v - vddv_3us_v)
echo "vddv_last_drift_v = $&vddv_last_drift_v"
let i_sleep_ua = (-i_last + seq_leakage_a) * 1e6
echo "i_sleep_ua = $&i_sleep_ua"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
