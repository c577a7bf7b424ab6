* array_read.sp  DC read of one column of the drawn array
* ==============================================================================
* array_read.sp  DC read of one column of the drawn array
* ==============================================================================

* Column 0 of the drawn array: row 15 reads a one while the other 15 rows
* hold zero. RBL stops a threshold below VDDV, and that ceiling must clear
* the receiver trip. VDDV and RWL sit 30 mV low, as the header allows.

Vdd  vdd  0 {vdd}
Vddv vddv 0 {vdd - 0.03}
Vrwl rwl  0 {vdd - 0.03}

Xdut 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ rbl0 rbl1 rbl2 rbl3 rbl4 rbl5 rbl6 rbl7 rbl8 rbl9 rbl10 rbl11 rbl12 rbl13 rbl14 rbl15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 rwl
+ vdd vddv 0 ammportfile_array

.nodeset v(xdut.xr0c0_q)=0 v(xdut.xr1c0_q)=0 v(xdut.xr2c0_q)=0 v(xdut.xr3c0_q)=0 v(xdut.xr4c0_q)=0
.nodeset v(xdut.xr5c0_q)=0 v(xdut.xr6c0_q)=0 v(xdut.xr7c0_q)=0 v(xdut.xr8c0_q)=0 v(xdut.xr9c0_q)=0
.nodeset v(xdut.xr10c0_q)=0 v(xdut.xr11c0_q)=0 v(xdut.xr12c0_q)=0 v(xdut.xr13c0_q)=0 v(xdut.xr14c0_q)=0
.nodeset v(xdut.xr15c0_q)={vdd} v(xdut.xr15c0_qb)=0

.csparam supply = {vdd}

.control
op
let ceiling_v = v(rbl0)
let stored = v(xdut.xr15c0_q)
if stored < supply / 2
  echo "error: the read cell lost its one"
end
echo "ceiling_v = $&ceiling_v"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
