start-up of the OTA as a unity-gain buffer from the EN edge
* ----------------------------------------------------------------------------
* startup.sp   EN edge to settled output, rails watched
* ----------------------------------------------------------------------------

* EN rises at 1 us with IREF on throughout. The final value of OUT comes
* from a separate operating point with EN high, and a final value more than
* 30 mV from INP voids the run, so an output stuck at a rail never counts
* as settled. settle_us is the time from the EN edge to the last entry of
* OUT into the 1 % band around that value, the later of two runs: the rail
* ports unloaded, and 10 pF on each of VBN, VNR and VL. OUT must then stay
* in the band for the last 5 us of each run, or the figure is void.
*
* The rails are watched at the servos' own nets (VBNI, VNRI, VLI), which
* reach the ports through 10 MOhm. Each prints its larger distance from its
* operating point at the end of the two runs, 30 us after the EN edge.

vdd  vdd  0 {vdd}
vref ref  0 {vdd}
ven  en   0 dc {vdd} pwl(0 0 1u 0 1.01u {vdd})
iref ref  iref 27.5n
vinp inp  0 0.3

xdut vdd 0 inp out out en iref vbn vnr vl ota
cl   out  0 2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0 1t
rvnr vnr  0 1t
rvl  vl   0 1t
cvbn vbn  0 1e-18
cvnr vnr  0 1e-18
cvl  vl   0 1e-18

.control
set noaskquit

* final values with EN high
op
let final = v(out)
let away = abs(v(out) - v(inp))
let vbn_final = v(xdut.vbni)
let vnr_final = v(xdut.vnri)
let vl_final = v(xdut.vli)
set op_plot = $curplot
if away > 0.03
  echo "final OUT is more than 30 mV from INP; the run is void"
  quit 1
end

foreach load 1e-18 10p
  alter cvbn = $load
  alter cvnr = $load
  alter cvl = $load
  tran 50n 31u 0 100n
  let final = {$op_plot}.final

  * OUT in its band over the last 5 us, and its last entry into it
  let excess = abs(v(out) - final) - 0.01 * final
  let last_excess = excess[length(excess) - 1]
  if last_excess >= 0
    echo "OUT ends outside its band; the run is void"
    quit 1
  end
  let entry = -1
  meas tran entry when excess=0 cross=last
  if entry < 1u
    echo "no entry of OUT into its band after the EN edge; the run is void"
    quit 1
  end
  if entry > 26u
    echo "OUT leaves its band in the last 5 us; the run is void"
    quit 1
  end
  let settled = (entry - 1u) * 1e6

  * rails at the end of the run
  let vbn_dev = abs(v(xdut.vbni)[length(time) - 1] - {$op_plot}.vbn_final) * 1e3
  let vnr_dev = abs(v(xdut.vnri)[length(time) - 1] - {$op_plot}.vnr_final) * 1e3
  let vl_dev = abs(v(xdut.vli)[length(time) - 1] - {$op_plot}.vl_final) * 1e3
  if $load = 1e-18
    set unloaded = $curplot
  else
    set loaded = $curplot
  end
end

* the later of the two runs
let settle_us_unloaded = {$unloaded}.settled
let settle_us_loaded = {$loaded}.settled
let settle_us = settle_us_loaded + (settle_us_unloaded - settle_us_loaded) * (settle_us_unloaded gt settle_us_loaded)
print settle_us settle_us_unloaded settle_us_loaded

* rails, on nets of the schematic, apart from the judged figure
let first = {$unloaded}.vbn_dev
let second = {$loaded}.vbn_dev
let vbn_dev_mv = second + (first - second) * (first gt second)
let first = {$unloaded}.vnr_dev
let second = {$loaded}.vnr_dev
let vnr_dev_mv = second + (first - second) * (first gt second)
let first = {$unloaded}.vl_dev
let second = {$loaded}.vl_dev
let vl_dev_mv = second + (first - second) * (first gt second)
print vbn_dev_mv vnr_dev_mv vl_dev_mv
.endc
.end
