* access.sp  clock-to-RDATA read access, other rows opposite
* ==============================================================================
* access.sp  clock-to-RDATA read access, other rows opposite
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

Xtb clk_src clk_src sleep_src reset_src 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ raddr_src0 raddr_src1 raddr_src2 raddr_src3
+ rdata0 rdata1 rdata2 rdata3 rdata4 rdata5 rdata6 rdata7
+ rdata8 rdata9 rdata10 rdata11 rdata12 rdata13 rdata14 rdata15
+ ready sleep clk vdd vddtb 0 ammportfile_tb

* ------------------------------------------------------------------------------
* Reads
* ------------------------------------------------------------------------------

* Row 14 is read at the 25 ns edge and row 15 at the 35 ns edge, which is
* timed. Both columns swing against 15 rows and the two dummy rows that hold
* the other value.
Vraddr0 raddr_src0 0 pwl(0 0 26n 0 26.1n {vdd})
Vraddr1 raddr_src1 0 {vdd}
Vraddr2 raddr_src2 0 {vdd}
Vraddr3 raddr_src3 0 {vdd}

.include benches/access_stimulus.spice

* Receiver trip
* A receiver with its input tied to its inner output settles at its trip.
* Its keeper is then partly on, so the trip reads slightly high and the RBL
* stage is taken a little late.
Xtrip trip 0 trip_out vdd vdd 0 ammportfile_rx
Vtrip trip xtrip.rxb 0

.options xtrtol=7

.control
save v(clk) v(xtb.xdut.rwl15) v(xtb.xdut.rbl0) v(xtb.xdut.rbl1)
+ v(xtb.xdut.xcolumns.xrx0.rxb) v(xtb.xdut.xcolumns.xrx1.rxb) v(rdata0) v(rdata1) v(trip)
tran 10p 46n 0 0.1n uic
meas tran trip_v avg v(trip) from=40n to=46n
echo "read0 = 35n" > access_events.txt
echo "read1 = 35n" >> access_events.txt
echo "trip = $&trip_v" >> access_events.txt
linearize
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let rwl = v(xtb.xdut.rwl15)
let rbl0 = v(xtb.xdut.rbl1)
let rbl1 = v(xtb.xdut.rbl0)
let rx0 = v(xtb.xdut.xcolumns.xrx1.rxb)
let rx1 = v(xtb.xdut.xcolumns.xrx0.rxb)
* RDATA0 carries the read of one and RDATA1 the read of zero, so the node
* vectors are copied aside before they are renamed for the two cases.
let read_zero = v(rdata1)
let read_one = v(rdata0)
let rdata0 = read_zero
let rdata1 = read_one
wrdata access.txt clk rwl rbl0 rbl1 rx0 rx1 rdata0 rdata1
* CPU time and peak memory for scripts/sim_time.py
shell python3 $ROOT/scripts/run_usage.py
.endc

.end
