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

.control
set noaskquit

* The VL servo oscillates near 0.7 MHz, and so does the buffer above about
* 0.35 V input, so the step is held at 50 ns, about 28 points a cycle. At a
* 1 us step gear damps both out and reads 0.32 % at tt_27c instead of 16 %,
* and trap stops with a timestep too small. The oscillations start within
* 0.1 ms at tt_27c. In runs of 2 ms at the eleven corners (doc/ota.md,
* section 14), the periods from 0.5 to 1.5 ms and from 1 to 2 ms read the
* same THD within 0.05 points, so one period is kept after 0.5 ms.
option method=gear
tran 50n 1.5m 0.5m 50n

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
