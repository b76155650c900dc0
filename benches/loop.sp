loop gain of the OTA as a unity-gain buffer, Tian probe
* ----------------------------------------------------------------------------
* loop.sp   loop gain, unity-gain frequency and phase margin
* ----------------------------------------------------------------------------

* The loop is broken between OUT and INN by Tian's probe: a 0 V source in
* series (vprobe) and a current source into OUT (iprobe). Two AC runs, one
* with each injection, are combined into the loop gain
*   T = (Tv Ti - 1) / (Tv + Ti + 2),  Tv = -v(out)/v(inn),  Ti = (1 - i)/i,
* where i is the current through the probe towards INN in the current run.
* gain_db carries the sign of Re T at the lowest frequency, so a flipped loop
* around a latched stage fails the gain row.
*
* At 0.2 V and 0.4 V input the buffer can be latched or never reach unity
* gain, so the measures of those runs are listed in the bench's may_fail.
* At 0.3 V a failed measure voids the run.

vdd    vdd  0   {vdd}
vref   ref  0   {vdd}
ven    en   0   {vdd}
iref   ref  iref 27.5n
vinp   inp  0   0.3

xdut   vdd 0 inp inn out en iref vbn vnr vl ota
cl     out  0   2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn   vbn  0   1t
rvnr   vnr  0   1t
rvl    vl   0   1t

vprobe inn  out dc 0 ac 0
iprobe 0    out dc 0 ac 0

.control
set noaskquit
foreach cm 200 300 400
  alter vinp dc = $cm * 1e-3

  * voltage injection
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
  ac dec 50 0.1 100meg
  let tv = -v(out) / v(inn)
  set run_v = $curplot

  * current injection
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
  ac dec 50 0.1 100meg
  let probe_current = -i(vprobe)
  let ti = (1 - probe_current) / probe_current
  let tv = {$run_v}.tv
  let t = (tv * ti - 1) / (tv + ti + 2)

  * figures
  let t_db = db(t)
  let t_mhz = real(frequency) / 1e6
  let t_margin = 180 + 180 / pi * cph(t)
  let t_sign = real(t[0]) / abs(real(t[0]))
  if $cm = 300
    let gain_db = t_sign * t_db[0]
    print gain_db
    meas ac ugf_mhz find t_mhz when t_db = 0 fall = 1
    meas ac pm_deg find t_margin when t_db = 0 fall = 1
  else
    let gain_db_cm{$cm} = t_sign * t_db[0]
    print gain_db_cm{$cm}
    meas ac ugf_mhz_cm{$cm} find t_mhz when t_db = 0 fall = 1
    meas ac pm_deg_cm{$cm} find t_margin when t_db = 0 fall = 1
  end
  destroy all
end
.endc
.end
