loop gain of the OTA as a unity-gain buffer, Middlebrook injection
* ----------------------------------------------------------------------------
* middlebrook.sp   second loop measurement at 0.3 V input
* ----------------------------------------------------------------------------

* Middlebrook's double injection, set up apart from the Tian probe of
* loop.sp: the voltage is injected between two 0 V sense sources, and the
* current on the INN side of the break. Tv = -v(out)/v(inn) in the voltage
* run, Ti = -i(vsense_out)/i(vsense_inn) in the current run, and
*   T = (Tv Ti - 1) / (Tv + Ti + 2).

vdd         vdd  0    {vdd}
vref        ref  0    {vdd}
ven         en   0    {vdd}
iref        ref  iref 27.5n
vinp        inp  0    0.3

xdut        vdd 0 inp inn out en iref vbn vnr vl ota
cl          out  0    2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn        vbn  0    1t
rvnr        vnr  0    1t
rvl         vl   0    1t

vsense_out  out  near 0
vinject     far  near dc 0 ac 0
vsense_inn  far  inn  0
iinject     0    far  dc 0 ac 0

.control
set noaskquit

* voltage injection
alter @vinject[acmag] = 1
ac dec 50 0.1 100meg
let tv = -v(out) / v(inn)
set run_v = $curplot

* current injection
alter @vinject[acmag] = 0
alter @iinject[acmag] = 1
ac dec 50 0.1 100meg
let ti = -i(vsense_out) / i(vsense_inn)
let tv = {$run_v}.tv
let t = (tv * ti - 1) / (tv + ti + 2)

* figures
let t_db = db(t)
let t_mhz = real(frequency) / 1e6
let t_margin = 180 + 180 / pi * cph(t)
let gain_db = real(t[0]) / abs(real(t[0])) * t_db[0]
print gain_db
meas ac ugf_mhz find t_mhz when t_db = 0 fall = 1
meas ac pm_deg find t_margin when t_db = 0 fall = 1
.endc
.end
