* power.sp  active power of the march traffic at 100 MHz
* ==============================================================================
* power.sp  active power of the march traffic at 100 MHz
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

Vdd    vdd    0 {vdd}
Vddtb  vddtb  0 {vdd}
Vclk   clk_src 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
Vreset reset_src 0 pwl(0 0 7n 0 7.1n {vdd})
Vsleep sleep_src 0 0

Xtb clk_src clk_src sleep_src reset_src we_src
+ waddr_src0 waddr_src1 waddr_src2 waddr_src3
+ wdata_src0 wdata_src1 wdata_src2 wdata_src3 wdata_src4 wdata_src5 wdata_src6 wdata_src7
+ wdata_src8 wdata_src9 wdata_src10 wdata_src11 wdata_src12 wdata_src13 wdata_src14 wdata_src15
+ raddr_src0 raddr_src1 raddr_src2 raddr_src3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ ready sleep clk vdd vddtb 0 ammportfile_tb

* ------------------------------------------------------------------------------
* Traffic
* ------------------------------------------------------------------------------

* Row k is written while row k + 1 is read, checkerboard then inverse, so
* every data flop and bit line toggles each cycle. Power is averaged over
* 20 cycles after five of warm-up.
.include benches/power_stimulus.spice

* KLU factors the macro's matrix about four times faster than Sparse 1.3
* (run KL1). Its pivot tolerance of 0.1 keeps Newton's iterations at those
* of Sparse 1.3 (run Y8, doc/failures/compact-array-march-cpu.rst).
.options xtrtol=7 klu pivrel=0.1

.control
save v(vdd) i(vdd)
tran 0.1n 280n 0 0.2n uic
let supply_power = -v(vdd) * i(vdd)
meas tran p_macro avg supply_power from=75n to=275n
let p_active_mw = p_macro * 1e3
echo "p_active_mw = $&p_active_mw"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
