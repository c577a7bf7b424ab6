* sleep.sp  power-down current with CLK running
* ==============================================================================
* sleep.sp  power-down current with CLK running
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
+ waddr_src0 waddr_src1 waddr_src2 waddr_src3
+ wdata_src0 wdata_src1 wdata_src2 wdata_src3 wdata_src4 wdata_src5 wdata_src6 wdata_src7
+ wdata_src8 wdata_src9 wdata_src10 wdata_src11 wdata_src12 wdata_src13 wdata_src14 wdata_src15
+ raddr_src0 raddr_src1 raddr_src2 raddr_src3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ ready sleep clk vdd vddtb 0 ammportfile_tb

* SLEEP is launched at the first edge after reset, so the header turns off
* at the fourth (45 ns). Every cell, the dummy ring included, holds zero,
* so every QB pull-down is off with the whole supply across it.
.include benches/sleep_stimulus.spice

* Settled VDDV
* Once the header is off, a bench device empties VDDV. VDDV then settles
* where the header's off current meets the leakage of the VDDV domain,
* which a long power-down reaches from above only after microseconds. With
* the extracted array VDDV is still rising at 200 ns, so the current is
* averaged from 300 ns on.
Xdrain xtb.xdut.vddv drain_gate 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15

* Sequencer leakage
* The sequencer runs as RTL, so its flops and gates draw no current here.
* Their leakage is taken from the kit's ff_100C_1v95 Liberty (four reset
* flops and four gates, 182.2 nW in all) and added.
.param seq_leakage = {182.2n / 1.95}
.csparam seq_leakage_a = {seq_leakage}

* KLU factors the macro's matrix about four times faster than Sparse 1.3
* (run KL1). Its pivot tolerance of 0.1 keeps Newton's iterations at those
* of Sparse 1.3 (run Y8, doc/failures/compact-array-march-cpu.rst).
.options xtrtol=7 klu pivrel=0.1

.control
save v(vdd) i(vdd) v(xtb.xdut.vddv) v(xtb.xdut.hdr_gate)
tran 0.1n 501n 0 0.2n uic
meas tran i_macro avg i(vdd) from=300n to=500n
meas tran vddv_start_v find v(xtb.xdut.vddv) at=300n
meas tran vddv_end_v find v(xtb.xdut.vddv) at=500n
meas tran header_gate_v min v(xtb.xdut.hdr_gate) from=300n to=500n
let vddv_drift_v = abs(vddv_end_v - vddv_start_v)
echo "vddv_drift_v = $&vddv_drift_v"
let i_sleep_ua = (-i_macro + seq_leakage_a) * 1e6
echo "i_sleep_ua = $&i_sleep_ua"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
