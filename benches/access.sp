* access.sp  clock-to-RDATA read access beside a write
* ==============================================================================
* access.sp  clock-to-RDATA read access beside a write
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

Xtb clk_src clk_src sleep_src reset_src we_src 0 0 0 0
+ wd_even wd_odd wd_even wd_odd wd_even wd_odd wd_even wd_odd
+ wd_even wd_odd wd_even wd_odd wd_even wd_odd wd_even wd_odd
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

* ------------------------------------------------------------------------------
* Write of another row
* ------------------------------------------------------------------------------

* Row 0 holds 0x5555. The 25 ns edge writes 0x5555 into it, which sets every
* WBL, and the timed edge writes the inverse word, so every WBL and every
* cell of the row flips while row 15 is read.
Vwe     we_src  0 pwl(0 0 16n 0 16.1n {vdd} 36n {vdd} 36.1n 0)
Vwdeven wd_even 0 pwl(0 0 16n 0 16.1n {vdd} 26n {vdd} 26.1n 0)
Vwdodd  wd_odd  0 pwl(0 0 26n 0 26.1n {vdd})

* Receiver trip
* A receiver with its input tied to its inner output settles at its trip.
* Its keeper is then partly on, so the trip reads slightly high and the RBL
* stage is taken a little late.
Xtrip trip 0 trip_out vdd vdd 0 ammportfile_rx
Vtrip trip xtrip.rxb 0

* KLU factors the macro's matrix about four times faster than Sparse 1.3
* (run KL1). Its pivot tolerance of 0.1 keeps Newton's iterations at those
* of Sparse 1.3 (run Y8, doc/failures/compact-array-march-cpu.rst).
.options xtrtol=7 klu pivrel=0.1

.control
save v(clk) v(xtb.xdut.rwl15) v(xtb.xdut.rbl0) v(xtb.xdut.rbl1)
+ v(xtb.xdut.xcolumns.xrx0.rxb) v(xtb.xdut.xcolumns.xrx1.rxb) v(rdata0) v(rdata1) v(trip) v(vdd)
+ v(xtb.xdut.xarray.xr0c0_q) v(xtb.xdut.xarray.xr0c1_q) v(xtb.xdut.xarray.xr0c2_q) v(xtb.xdut.xarray.xr0c3_q)
+ v(xtb.xdut.xarray.xr0c4_q) v(xtb.xdut.xarray.xr0c5_q) v(xtb.xdut.xarray.xr0c6_q) v(xtb.xdut.xarray.xr0c7_q)
+ v(xtb.xdut.xarray.xr0c8_q) v(xtb.xdut.xarray.xr0c9_q) v(xtb.xdut.xarray.xr0c10_q) v(xtb.xdut.xarray.xr0c11_q)
+ v(xtb.xdut.xarray.xr0c12_q) v(xtb.xdut.xarray.xr0c13_q) v(xtb.xdut.xarray.xr0c14_q) v(xtb.xdut.xarray.xr0c15_q)
tran 10p 48n 0 0.1n uic
meas tran trip_v avg v(trip) from=40n to=46n

* Bits of row 0 that missed 0xAAAA once the write pulse has ended
let level = v(vdd)
let half = level[length(level) - 1] / 2
let write_errors = 0
foreach bit 0 2 4 6 8 10 12 14
  let wave = v(xtb.xdut.xarray.xr0c{$bit}_q)
  let write_errors = write_errors + (wave[length(wave) - 1] gt half)
end
foreach bit 1 3 5 7 9 11 13 15
  let wave = v(xtb.xdut.xarray.xr0c{$bit}_q)
  let write_errors = write_errors + (wave[length(wave) - 1] lt half)
end

echo "read0 = 35n" > access_events.txt
echo "read1 = 35n" >> access_events.txt
echo "trip = $&trip_v" >> access_events.txt
echo "write_errors = $&write_errors" >> access_events.txt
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
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
