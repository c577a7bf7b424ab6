* write1.sp  write-one margin within the macro's write pulse
* ==============================================================================
* write1.sp  write-one margin within the macro's write pulse
* ==============================================================================

* The pulse width and the VDDV droop are the macro's own at snfp, as printed
* by benches/wtiming.sp, whose rows hold the macro to them. WBL carries the
* wiring extracted from the drawn array, every coupling taken to ground
* (doc/array_layout.rst, section 4).
.param pulse = 8.4n
.param droop = 0.045
.param level = {vdd}
.param edge  = 0.15n
.param start = 1n
.param lag   = 0.3n
.param cwire = 23.5f

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddv vddv 0 {vdd - droop}

* ------------------------------------------------------------------------------
* Column under test
* ------------------------------------------------------------------------------

* The driver is enabled for the pulse with DB low, which drives a one. WWL
* rises a decoder delay later, and its high level is searched.
Vdb  db  0 0
Ven  en  0 pwl(0 0 {start} 0 {start + edge} {vdd - droop}
+              {start + lag + pulse} {vdd - droop} {start + lag + pulse + edge} 0)
Xdrv db en wbl vdd vddv 0 ammportfile_wdrv
Vwwl wwl 0 pwl(0 0 {start + lag - edge / 2} 0 {start + lag + edge / 2} {level}
+              {start + lag + pulse - edge / 2} {level} {start + lag + pulse + edge / 2} 0)

Xcell wbl wwl 0 0 vdd vddv 0 ammportfile_bitcell

* Other rows of the column, holding zero, as the access devices that load
* WBL: the drains of 17 NA pairs, one contact between each pair's fingers
Xrows wbl 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57 m=34 mult=34
Cwbl  wbl 0 {cwire}

.ic v(xcell.q)=0 v(xcell.qb)={vdd} v(wbl)=0

* ------------------------------------------------------------------------------
* Write of zero
* ------------------------------------------------------------------------------

* A cell holding one is written zero through its own driver, with WWL at
* VDDV for the same pulse
Vdb0   db0   0 {vdd - droop}
Xdrv0  db0 en wbl0 vdd vddv 0 ammportfile_wdrv
Vwwl0  wwl0  0 pwl(0 0 {start + lag - edge / 2} 0 {start + lag + edge / 2} {vdd - droop}
+                  {start + lag + pulse - edge / 2} {vdd - droop} {start + lag + pulse + edge / 2} 0)
Xzero  wbl0 wwl0 0 0 vdd vddv 0 ammportfile_bitcell
Xrows0 wbl0 0 0 0 sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.35 as=0.7125 pd=2.78 ps=5.57 m=34 mult=34
Cwbl0  wbl0 0 {cwire}
.ic v(xzero.q)={vdd} v(xzero.qb)=0 v(wbl0)={vdd}

.csparam supply     = {vdd}
.csparam vddv_level = {vdd - droop}
.csparam wwl_rise   = {start + lag}
.csparam stop       = {start + lag + pulse + 3n}

* ------------------------------------------------------------------------------
* Search of the WWL level
* ------------------------------------------------------------------------------

.control
let top = 1.5 * supply
let half = supply / 2

* Search state lives in shell variables, because every tran opens a plot
* of its own and the vectors of the last one are out of reach.
set high = $&top
let bound = 0.3 * supply
set low = $&bound
set mid = $&half
alterparam level = $high
reset
tran 20p $&stop 0 100p uic
meas tran t_flip0 when v(xzero.qb)=$&half rise=1
let t_write0_ns = (t_flip0 - wwl_rise) * 1e9
* A zero that is lost once WWL falls was never written, and reads as a
* write far beyond the pulse.
let kept = v(xzero.q)[length(v(xzero.q)) - 1]
if kept > $mid
  let t_write0_ns = 99
end
echo "t_write0_ns = $&t_write0_ns"

* Bisection between a level that writes a one and one that does not, to
* about 2 mV
repeat 10
  let middle = ($low + $high) / 2
  set level = $&middle
  alterparam level = $level
  reset
  tran 20p $&stop 0 100p uic
  let written = v(xcell.q)[length(v(xcell.q)) - 1]
  if written > $mid
    set high = $level
  else
    set low = $level
  end
  destroy all
end
let margin_v = vddv_level - $high
echo "margin_v = $&margin_v"
* CPU time and peak memory for scripts/sim_time.py. Python skips its site
* packages here, about 60 ms less in each of some 2,000 runs.
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
