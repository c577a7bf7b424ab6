* wbl_charge.sp  write bit line charge per cycle, with and without sharing
* ==============================================================================
* wbl_charge.sp  write bit line charge per cycle, with and without sharing
* ==============================================================================

* Two columns are written with opposite data every cycle, as the power
* traffic does to neighbouring bit lines. Each carries the present WBL wiring
* (23.5 fF, of which 3.1 fF couples to the neighbour), the drains of the
* other rows' access devices (wrows, their total width) and one cell that
* flips at every write. With share = 1 both lines are first shorted to a
* common rail through the 2 um switch of the share attempts for tshare, and
* the drivers are enabled only after that.
.param share  = 0
.param tshare = 0.35n
.param edge   = 0.1n
.param ten    = 1.2n
.param twwl   = 0.35n
.param period = 10n
.param cwire  = 23.5f
.param ccouple = 3.1f
.param wrows  = 68
.param flip   = 1

* ------------------------------------------------------------------------------
* Supplies and controls
* ------------------------------------------------------------------------------

Vdd  vdd  0 {vdd}
Vddv vddv 0 {vdd}

* DB of column A rises and falls on alternate edges, 0.4 ns after each edge.
* With flip = 0 both columns write the same bit every cycle.
Vdba dba 0 pulse(0 {vdd * flip} 0.4n {edge} {edge} {period - edge} {2 * period})
Vdbb dbb 0 pulse({vdd} {vdd * (1 - flip)} 0.4n {edge} {edge} {period - edge} {2 * period})

Ven  en  0 pulse(0 {vdd} {ten + share * tshare} {edge} {edge}
+                {period - ten - share * tshare - edge + 0.25n} {period})
Vsh  sh  0 pulse(0 {vdd * share} {ten} {edge} {edge} {tshare - edge} {period})
Vwwl wwl 0 pulse(0 {vdd} {ten + twwl} {edge} {edge} {period - ten - twwl + 0.5n - edge} {period})

* ------------------------------------------------------------------------------
* Columns
* ------------------------------------------------------------------------------

Xdrva dba en wbla vdd vddv 0 ammportfile_wdrv
Xcella wbla wwl 0 0 vdd vddv 0 ammportfile_bitcell
Xrowsa wbla 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={wrows} l=0.15 ad={wrows * 0.14} as={wrows * 0.285} pd={wrows * 1.14} ps={wrows * 2.285}
Cwirea wbla 0 {cwire - ccouple}
Xsha   wbla sh rail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Xdrvb dbb en wblb vdd vddv 0 ammportfile_wdrv
Xcellb wblb wwl 0 0 vdd vddv 0 ammportfile_bitcell
Xrowsb wblb 0 0 0 sky130_fd_pr__nfet_01v8_lvt w={wrows} l=0.15 ad={wrows * 0.14} as={wrows * 0.285} pd={wrows * 1.14} ps={wrows * 2.285}
Cwireb wblb 0 {cwire - ccouple}
Xshb   wblb sh rail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

Ccouple wbla wblb {ccouple}
Crail rail 0 2f

.ic v(xcella.q)={vdd} v(xcella.qb)=0 v(wbla)={vdd}
.ic v(xcellb.q)=0 v(xcellb.qb)={vdd} v(wblb)=0

* ------------------------------------------------------------------------------
* Energy per column and cycle
* ------------------------------------------------------------------------------

.control
foreach mode 0 1
  alterparam share = $mode
  reset
  tran 10p 60n 0 20p uic
  meas tran q_drive integ i(vddv) from=20n to=60n
  meas tran q_latch integ i(vdd) from=20n to=60n
  meas tran wbl_shared find v(wbla) at=21.5n
  let e_drive_fj = -q_drive * 1.8 / 8 * 1e15
  let e_latch_fj = -q_latch * 1.8 / 8 * 1e15
  echo "e_drive_fj_$mode = $&e_drive_fj"
  echo "e_latch_fj_$mode = $&e_latch_fj"
  echo "wbl_at_enable_$mode = $&wbl_shared"
  destroy all
end
shell python3 -S $ROOT/scripts/run_usage.py
.endc

.end
