* blocks.sp  read path and write timer with lumped array loads
* ==============================================================================
* blocks.sp  read path and write timer with lumped array loads
* ==============================================================================

* The model bench fills in the supply and the wiring that it sums from the
* extracted array, and runs this deck once at each of its supplies.
.include spice/ammportfile_rdec.spice
.include spice/ammportfile_wdec.spice

.param supply = @SUPPLY@
.param c_rwl  = @C_RWL@
.param c_rbl0 = @C_RBL0@
.param c_rbl1 = @C_RBL1@
.param c_wwl  = @C_WWL@

* ------------------------------------------------------------------------------
* Supplies, clock and read address
* ------------------------------------------------------------------------------

Vdd     vdd     0 {supply}
Xheader 0 vdd vddv ammportfile_header

Vclk    clk_src 0 pulse(0 {supply} 5n 100p 100p 4.9n 10n)
Xclkbuf clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4

* Row 14 is read at the 5 ns edge and row 15 at the 15 ns edge, which is timed
Vra0 ra_src0 0 pwl(0 0 6n 0 6.1n {supply})
Vra1 ra_src1 0 {supply}
Vra2 ra_src2 0 {supply}
Vra3 ra_src3 0 {supply}
Xrabuf0 ra_src0 0 0 vdd vdd raddr0 sky130_fd_sc_hd__buf_2
Xrabuf1 ra_src1 0 0 vdd vdd raddr1 sky130_fd_sc_hd__buf_2
Xrabuf2 ra_src2 0 0 vdd vdd raddr2 sky130_fd_sc_hd__buf_2
Xrabuf3 ra_src3 0 0 vdd vdd raddr3 sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Read decoder
* ------------------------------------------------------------------------------

Xrclk clk 0 0 vdd vddv rclk sky130_fd_sc_hd__clkbuf_4
Xrdec raddr0 raddr1 raddr2 raddr3 rclk 0
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ vdd vddv 0 ammportfile_rdec

Crwl0  rwl0  0 {c_rwl}
Crwl1  rwl1  0 {c_rwl}
Crwl2  rwl2  0 {c_rwl}
Crwl3  rwl3  0 {c_rwl}
Crwl4  rwl4  0 {c_rwl}
Crwl5  rwl5  0 {c_rwl}
Crwl6  rwl6  0 {c_rwl}
Crwl7  rwl7  0 {c_rwl}
Crwl8  rwl8  0 {c_rwl}
Crwl9  rwl9  0 {c_rwl}
Crwl10 rwl10 0 {c_rwl}
Crwl11 rwl11 0 {c_rwl}
Crwl12 rwl12 0 {c_rwl}
Crwl13 rwl13 0 {c_rwl}
Crwl14 rwl14 0 {c_rwl}
Crwl15 rwl15 0 {c_rwl}

* ------------------------------------------------------------------------------
* Two columns, rows 14 and 15 and the unselected cells
* ------------------------------------------------------------------------------

* Column 0 reads a one from row 15 and column 1 a zero. Every other cell of
* each column, dummies included, holds the opposite value.
X15c0 0 0 rbl_col0 rwl15 vdd vddv 0 ammportfile_bitcell
X14c0 0 0 rbl_col0 rwl14 vdd vddv 0 ammportfile_bitcell
X15c1 0 0 rbl_col1 rwl15 vdd vddv 0 ammportfile_bitcell
X14c1 0 0 rbl_col1 rwl14 vdd vddv 0 ammportfile_bitcell
@UNSELECTED@
Crbl0 rbl_col0 0 {c_rbl0}
Crbl1 rbl_col1 0 {c_rbl1}

* The other 14 read access gates of each read row, as one device
Xgates14 0 rwl14 0 0 sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=4.06 as=4.06 pd=32.29 ps=32.29
Xgates15 0 rwl15 0 0 sky130_fd_pr__nfet_01v8_lvt w=28 l=0.15 ad=4.06 as=4.06 pd=32.29 ps=32.29

* ------------------------------------------------------------------------------
* Receivers and RDATA loads
* ------------------------------------------------------------------------------

Xrx0 rbl_col0 0 rdata_col0 vdd vddv 0 ammportfile_rx
Xrx1 rbl_col1 0 rdata_col1 vdd vddv 0 ammportfile_rx
Xload0 clk rdata_col0 0 0 vdd vdd load_q0 sky130_fd_sc_hd__dfxtp_1
Xload1 clk rdata_col1 0 0 vdd vdd load_q1 sky130_fd_sc_hd__dfxtp_1
Cwire0 rdata_col0 0 10f
Cwire1 rdata_col1 0 10f

* A receiver with its input tied to its inner output settles at its trip
Xtrip trip 0 trip_out vdd vddv 0 ammportfile_rx
Vtrip trip xtrip.rxb 0

* ------------------------------------------------------------------------------
* Write timer and decoder, row 15 written every cycle
* ------------------------------------------------------------------------------

Xwdly    clk 0 0 vdd vddv wclk_early sky130_fd_sc_hd__clkbuf_1
Xwclk    wclk_early 0 0 vdd vddv wclk sky130_fd_sc_hd__clkbuf_4
Xwe      wclk vdd 0 0 vdd vddv we_q sky130_fd_sc_hd__dfxtp_1
Xwaddr0  wclk vdd 0 0 vdd vddv wa0 sky130_fd_sc_hd__dfxtp_1
Xwaddr1  wclk vdd 0 0 vdd vddv wa1 sky130_fd_sc_hd__dfxtp_1
Xwaddr2  wclk vdd 0 0 vdd vddv wa2 sky130_fd_sc_hd__dfxtp_1
Xwaddr3  wclk vdd 0 0 vdd vddv wa3 sky130_fd_sc_hd__dfxtp_1
* Clock pins of the 16 data flops, 1.8 fF each
Cwclk    wclk 0 29f

Xtoggle  wclk toggle_qn 0 0 vdd vddv toggle_q toggle_qn sky130_fd_sc_hd__dfxbp_1
Xtoghold toggle_q clk 0 0 vdd vddv toggle_held sky130_fd_sc_hd__dlxtn_1
Xwtimer  toggle_q toggle_held 0 0 vdd vddv wtimer sky130_fd_sc_hd__xor2_1
Xwstart  wtimer 0 0 vdd vddv wstart sky130_fd_sc_hd__clkdlybuf4s25_1
Xwopen   wstart clk 0 0 vdd vddv wopen sky130_fd_sc_hd__nand2b_1
Xwphase  wopen we_q vdd 0 0 vdd vddv wph_raw sky130_fd_sc_hd__and3_1
Xwphbuf  wph_raw 0 0 vdd vddv wph sky130_fd_sc_hd__buf_4
* Enable gates of the 16 write drivers
Cwph     wph 0 53f

Xwdec wa0 wa1 wa2 wa3 wph 0
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ vdd vddv 0 ammportfile_wdec
Cwwl0  wwl0  0 {c_wwl}
Cwwl1  wwl1  0 {c_wwl}
Cwwl2  wwl2  0 {c_wwl}
Cwwl3  wwl3  0 {c_wwl}
Cwwl4  wwl4  0 {c_wwl}
Cwwl5  wwl5  0 {c_wwl}
Cwwl6  wwl6  0 {c_wwl}
Cwwl7  wwl7  0 {c_wwl}
Cwwl8  wwl8  0 {c_wwl}
Cwwl9  wwl9  0 {c_wwl}
Cwwl10 wwl10 0 {c_wwl}
Cwwl11 wwl11 0 {c_wwl}
Cwwl12 wwl12 0 {c_wwl}
Cwwl13 wwl13 0 {c_wwl}
Cwwl14 wwl14 0 {c_wwl}
Cwwl15 wwl15 0 {c_wwl}
* The 16 write access gates of the written row
Xwgates 0 wwl15 0 0 sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 ad=9.28 as=9.28 pd=68.29 ps=68.29

@IC@

* KLU factors the matrix faster than Sparse 1.3, with the same waveforms
* to the printed digit (run KL1).
.options klu

.control
save v(clk) v(rwl15) v(rbl_col0) v(rbl_col1) v(xrx0.rxb) v(xrx1.rxb) v(rdata_col0) v(rdata_col1)
+ v(trip) v(wwl15) v(vddv)
tran 10p 27n 0 0.1n uic
meas tran trip_v avg v(trip) from=20n to=27n
meas tran vddv_v avg v(vddv) from=14n to=26n
echo "trip = $&trip_v" > blocks_events.txt
echo "vddv = $&vddv_v" >> blocks_events.txt
set wr_singlescale
set wr_vecnames
let rwl = v(rwl15)
let rbl0 = v(rbl_col1)
let rbl1 = v(rbl_col0)
let rx0 = v(xrx1.rxb)
let rx1 = v(xrx0.rxb)
let rdata0 = v(rdata_col1)
let rdata1 = v(rdata_col0)
let wwl = v(wwl15)
wrdata blocks.txt clk rwl rbl0 rbl1 rx0 rx1 rdata0 rdata1 wwl
.endc

.end
