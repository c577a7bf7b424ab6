* power_split.sp  active power of each block under the power traffic
* ==============================================================================
* power_split.sp  active power of each block under the power traffic
* ==============================================================================

.include benches/power_split_top.spice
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
save v(vdd) i(vdd) v.xtb.xdut.vs_aon#branch v.xtb.xdut.vs_hdr#branch v.xtb.xdut.vs_latch#branch v.xtb.xdut.vs_wdecb#branch v.xtb.xdut.vs_rdecb#branch v.xtb.xdut.vs_rx#branch v.xtb.xdut.vs_clk#branch v.xtb.xdut.vs_waf#branch v.xtb.xdut.vs_wdf#branch v.xtb.xdut.vs_wph#branch v.xtb.xdut.vs_wdec#branch v.xtb.xdut.vs_rdec#branch v.xtb.xdut.vs_read#branch v.xtb.xdut.vs_wdrv#branch v.xtb.xdut.vs_rxv#branch
tran 0.1n 280n 0 0.2n uic
let supply_power = -v(vdd) * i(vdd)
meas tran p_macro avg supply_power from=75n to=275n
let p_active_mw = p_macro * 1e3
meas tran v_supply avg v(vdd) from=75n to=275n
echo "p_active_mw = $&p_active_mw"
meas tran i_aon avg v.xtb.xdut.vs_aon#branch from=75n to=275n
let p_aon_uw = i_aon * v_supply * 1e6
echo "p_aon_uw = $&p_aon_uw"
meas tran i_hdr avg v.xtb.xdut.vs_hdr#branch from=75n to=275n
let p_hdr_uw = i_hdr * v_supply * 1e6
echo "p_hdr_uw = $&p_hdr_uw"
meas tran i_latch avg v.xtb.xdut.vs_latch#branch from=75n to=275n
let p_latch_uw = i_latch * v_supply * 1e6
echo "p_latch_uw = $&p_latch_uw"
meas tran i_wdecb avg v.xtb.xdut.vs_wdecb#branch from=75n to=275n
let p_wdecb_uw = i_wdecb * v_supply * 1e6
echo "p_wdecb_uw = $&p_wdecb_uw"
meas tran i_rdecb avg v.xtb.xdut.vs_rdecb#branch from=75n to=275n
let p_rdecb_uw = i_rdecb * v_supply * 1e6
echo "p_rdecb_uw = $&p_rdecb_uw"
meas tran i_rx avg v.xtb.xdut.vs_rx#branch from=75n to=275n
let p_rx_uw = i_rx * v_supply * 1e6
echo "p_rx_uw = $&p_rx_uw"
meas tran i_clk avg v.xtb.xdut.vs_clk#branch from=75n to=275n
let p_clk_uw = i_clk * v_supply * 1e6
echo "p_clk_uw = $&p_clk_uw"
meas tran i_waf avg v.xtb.xdut.vs_waf#branch from=75n to=275n
let p_waf_uw = i_waf * v_supply * 1e6
echo "p_waf_uw = $&p_waf_uw"
meas tran i_wdf avg v.xtb.xdut.vs_wdf#branch from=75n to=275n
let p_wdf_uw = i_wdf * v_supply * 1e6
echo "p_wdf_uw = $&p_wdf_uw"
meas tran i_wph avg v.xtb.xdut.vs_wph#branch from=75n to=275n
let p_wph_uw = i_wph * v_supply * 1e6
echo "p_wph_uw = $&p_wph_uw"
meas tran i_wdec avg v.xtb.xdut.vs_wdec#branch from=75n to=275n
let p_wdec_uw = i_wdec * v_supply * 1e6
echo "p_wdec_uw = $&p_wdec_uw"
meas tran i_rdec avg v.xtb.xdut.vs_rdec#branch from=75n to=275n
let p_rdec_uw = i_rdec * v_supply * 1e6
echo "p_rdec_uw = $&p_rdec_uw"
meas tran i_read avg v.xtb.xdut.vs_read#branch from=75n to=275n
let p_read_uw = i_read * v_supply * 1e6
echo "p_read_uw = $&p_read_uw"
meas tran i_wdrv avg v.xtb.xdut.vs_wdrv#branch from=75n to=275n
let p_wdrv_uw = i_wdrv * v_supply * 1e6
echo "p_wdrv_uw = $&p_wdrv_uw"
meas tran i_rxv avg v.xtb.xdut.vs_rxv#branch from=75n to=275n
let p_rxv_uw = i_rxv * v_supply * 1e6
echo "p_rxv_uw = $&p_rxv_uw"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
