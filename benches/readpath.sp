* readpath.sp  read path from CLK to RDATA under mismatch
* ==============================================================================
* readpath.sp  read path from CLK to RDATA under mismatch
* ==============================================================================

* Row 14 is read at the 1 ns edge, so both bit lines start the timed read at
* the level of the other value and RWL14 falls as RWL15 rises. Row 15 is
* read at the 5 ns edge, which is timed and followed by the half cycle of
* 100 MHz. The first cycle is short because the bit lines start settled.
* Column one reads a one and column zero a zero, and every other cell of
* each column, dummies included, holds the opposite value.

.param supply = {vdd}
.param droop  = 0.045

* Extracted wiring of RWL15 and of RBL0 and RBL1
.param c_rwl  = 25.3f
.param c_rbl  = 21.35f

* ------------------------------------------------------------------------------
* Supplies and clock
* ------------------------------------------------------------------------------

* VDDV is held at the droop row's limit for the whole read by a source, so
* every sample reads at the lowest level that a write beside it may leave.
Vdd     vdd     0 {supply}
Vddv    vddv    0 {supply - droop}

Vclk    clk_src 0 pwl(0 0 1n 0 1.1n {supply} 3n {supply} 3.1n 0 5n 0 5.1n {supply} 10n {supply} 10.1n 0)
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
* Clock pins on CLK at their largest Liberty values: 17 capture flops
* (32.7 fF), the write clock buffer and the clock-hold gate
Cclk    clk     0 36.1f

* ------------------------------------------------------------------------------
* Read clock, flops and row drivers
* ------------------------------------------------------------------------------

* Only the flops and row drivers that move at the timed edge are simulated.
* The predecoders settle a cycle ahead of the flops, so their outputs come
* from sources, and RH3 stays high across both reads.
Xrclk   clk 0 0 vdd vddv rclk sky130_fd_sc_hd__clkbuf_4
* Clock pins of the six read flops left out, 1.925 fF each
Crclk   rclk 0 11.6f

Vdl2    dl2 0 pwl(0 {supply - droop} 3n {supply - droop} 3.1n 0)
Vdl3    dl3 0 pwl(0 0 3n 0 3.1n {supply - droop})
Xflopl2 rclk dl2 0 0 vdd vddv rl2 sky130_fd_sc_hd__dfxtp_2
Xflopl3 rclk dl3 0 0 vdd vddv rl3 sky130_fd_sc_hd__dfxtp_2

* Two row drivers in parallel on each read row, as in the decoder
Xrow14a rl2 vddv 0 rwl14 vdd vddv 0 ammportfile_wldrv
Xrow14b rl2 vddv 0 rwl14 vdd vddv 0 ammportfile_wldrv
Xrow15a rl3 vddv 0 rwl15 vdd vddv 0 ammportfile_wldrv
Xrow15b rl3 vddv 0 rwl15 vdd vddv 0 ammportfile_wldrv

* Wiring of RL2 and RL3, as in the decoder, and the six NAND inputs of the
* three other rows on each
Crl2    rl2 0 10f
Crl3    rl3 0 10f
Xnandn2 0 rl2 0 0         sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=11.16 ps=11.16
Xnandp2 vddv rl2 vddv vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52
Xnandn3 0 rl3 0 0         sky130_fd_pr__nfet_01v8 w=3.84 l=0.15 ad=1.1136 as=1.1136 pd=11.16 ps=11.16
Xnandp3 vddv rl3 vddv vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=8.52 ps=8.52

Crwl14  rwl14 0 {c_rwl}
Crwl15  rwl15 0 {c_rwl}

* The other 14 read access gates of each read row, as one device
Xgates14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=4.06 as=4.06 pd=32.29 ps=32.29
Xgates15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=4.06 as=4.06 pd=32.29 ps=32.29

* ------------------------------------------------------------------------------
* Columns of 18 cells
* ------------------------------------------------------------------------------

X14one   0 0 rbl_one  rwl14 vdd vddv 0 ammportfile_bitcell
X15one   0 0 rbl_one  rwl15 vdd vddv 0 ammportfile_bitcell
X14zero  0 0 rbl_zero rwl14 vdd vddv 0 ammportfile_bitcell
X15zero  0 0 rbl_zero rwl15 vdd vddv 0 ammportfile_bitcell

* The 16 cells of each column whose wordline stays low reach RBL only
* through their read access device, whose source the read inverter holds
* at the stored value. Each is that device alone, sized as in the bitcell.
Xnradtopone    rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra0one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra1one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra2one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra3one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra4one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra5one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra6one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra7one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra8one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra9one       rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra10one      rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra11one      rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra12one      rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra13one      rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnradbottomone rbl_one  0 0    0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58

Xnradtopzero   rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra0zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra1zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra2zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra3zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra4zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra5zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra6zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra7zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra8zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra9zero      rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra10zero     rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra11zero     rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra12zero     rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnra13zero     rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Xnradbottomzero rbl_zero 0 vddv 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.29 as=0.58 pd=2.29 ps=4.58
Crbl_one  rbl_one  0 {c_rbl}
Crbl_zero rbl_zero 0 {c_rbl}

* ------------------------------------------------------------------------------
* Receivers and RDATA loads
* ------------------------------------------------------------------------------

Xrxone    rbl_one  0 rdata_one  vdd vddv 0 ammportfile_rx
Xrxzero   rbl_zero 0 rdata_zero vdd vddv 0 ammportfile_rx

* A dfxtp_1 D pin at its largest Liberty value, and 10 fF of wire
Cloadone  rdata_one  0 11.81f
Cloadzero rdata_zero 0 11.81f

* ------------------------------------------------------------------------------
* Stored values
* ------------------------------------------------------------------------------

.ic v(x14one.q)=0         v(x14one.qb)={supply}
.ic v(x15one.q)={supply}  v(x15one.qb)=0
.ic v(x14zero.q)={supply} v(x14zero.qb)=0
.ic v(x15zero.q)=0        v(x15zero.qb)={supply}
.ic v(rbl_one)=0 v(rbl_zero)={supply - droop}
.ic v(xrxone.rxb)={supply - droop} v(xrxzero.rxb)=0

.csparam vdd_now = {supply}

.control
save v(clk) v(rwl15) v(rdata_one) v(rdata_zero)
tran 20p 13n 0 50p uic
echo "edge = 5n" > readpath_events.txt
echo "vdd = $&vdd_now" >> readpath_events.txt
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let rwl = v(rwl15)
let rdata0 = v(rdata_zero)
let rdata1 = v(rdata_one)
wrdata readpath.txt clk rwl rdata0 rdata1
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
