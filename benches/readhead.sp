* readhead.sp  read headroom, RBL ceiling above the receiver trip
* ==============================================================================
* readhead.sp  read headroom, RBL ceiling above the receiver trip
* ==============================================================================

* One column of 18 cells: row 15 reads a one while the 15 other rows and the
* two dummy rows hold zero. With the keeper not yet on, RBL stops a
* threshold below VDDV, and that ceiling must clear the receiver trip. VDDV
* sits 30 mV low, as the header allows. RBL carries its extracted wiring.

Vdd  vdd  0 {vdd}
Vddv vddv 0 {vdd - 0.03}
Vrwl rwl  0 {vdd - 0.03}

X0  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X1  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X2  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X3  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X4  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X5  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X6  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X7  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X8  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X9  0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X10 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X11 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X12 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X13 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X14 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X15 0 0 rbl rwl vdd vddv 0 ammportfile_bitcell
X16 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
X17 0 0 rbl 0   vdd vddv 0 ammportfile_bitcell
Crbl rbl 0 21.35f

.nodeset v(x0.q)=0  v(x1.q)=0  v(x2.q)=0  v(x3.q)=0  v(x4.q)=0
.nodeset v(x5.q)=0  v(x6.q)=0  v(x7.q)=0  v(x8.q)=0  v(x9.q)=0
.nodeset v(x10.q)=0 v(x11.q)=0 v(x12.q)=0 v(x13.q)=0 v(x14.q)=0
.nodeset v(x16.q)=0 v(x17.q)=0
.nodeset v(x15.q)={vdd} v(x15.qb)=0

* Receiver alone, its input swept for the trip
Vin  rx_in 0 0
Xrx  rx_in 0 rx_out vdd vddv 0 ammportfile_rx

.csparam supply = {vdd}

.control
op
let ceiling_v = v(rbl)
let stored = v(x15.q)
if stored < supply / 2
  echo "error: the read cell lost its one"
end
echo "ceiling_v = $&ceiling_v"
* Coarse sweep for the trip, then a fine one around it
dc vin 0 $&supply 25m
meas dc coarse_trip_v when v(xrx.rxb)=v(rx_in)
let fine_from = coarse_trip_v - 0.025
let fine_to = coarse_trip_v + 0.025
dc vin $&fine_from $&fine_to 1m
meas dc trip_v when v(xrx.rxb)=v(rx_in)
let headroom_v = op1.ceiling_v - trip_v
echo "headroom_v = $&headroom_v"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
