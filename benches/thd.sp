harmonic distortion of the OTA as a unity-gain buffer
* ----------------------------------------------------------------------------
* thd.sp   1 kHz, 200 mVpp sine through the buffer
* ----------------------------------------------------------------------------

* IREF is fed from its own 0.6 V source, as in the op bench.

vdd  vdd  0 {vdd}
vref ref  0 {vdd}
ven  en   0 {vdd}
iref ref  iref 27.5n
vinp inp  0 sin(0.3 0.1 1k)

xdut vdd 0 inp out out en iref vbn vnr vl ota
cl   out  0 2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0 1t
rvnr vnr  0 1t
rvl  vl   0 1t

.control
set noaskquit

* The buffer oscillates at 0.6 to 0.9 MHz at the top of the sine at ss_0c
* and tt_27c, and gear damps the oscillation when the step is coarse. At
* 100 ns the bench reads within 0.015 points of a 50 ns run at tt_27c, ss_0c,
* ff_85c and fs_85c, while 200 ns reads 0.05 points low at ss_0c and 1 us
* loses the oscillation (doc/ota.md, section 14), so the step is 100 ns, at
* least 11 points a cycle of it. In runs of 2 ms at the eleven corners, the
* periods from 0.5 to 1.5 ms and from 1 to 2 ms read the same THD within
* 0.05 points, so one period is kept after 0.5 ms.
option method=gear
tran 100n 1.5m 0.5m 100n

* Incomplete run
let finish = time[length(time) - 1]
if finish < 1.49999e-3
  echo thd.sp: transient stopped at $&finish s
  quit 1
end

* Analysed period on a uniform grid
linearize v(out)
set wr_singlescale
set wr_vecnames
option numdgt = 12
wrdata thd_out.txt v(out)
.endc
.end
