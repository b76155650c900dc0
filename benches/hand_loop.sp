open-loop gain of the OTA, loop broken at INN
* ----------------------------------------------------------------------------
* hand_loop.sp   loop gain through an inductor break at INN
* ----------------------------------------------------------------------------

* Stands in for the loop bench in the hand model's comparison. The loop is
* closed at DC through 1e12 H from OUT to INN and driven at AC through 1 F,
* so INN carries the whole drive and half of it is common mode.

vdd  vdd   0 {vdd}
vref ref   0 {vdd}
ven  en    0 {vdd}
iref ref   iref 0.11u
vinp inp   0 0.3
vac  drive 0 dc 0 ac 1

xdut vdd 0 inp inn out en iref vbn vnr vl ota
cl   out   0 2p
lbrk out   inn 1e12
cbrk drive inn 1

.control
set noaskquit
set numdgt = 10
ac dec 50 0.1 100meg
let gain = -v(out) / v(inn)
let gain_mag = mag(gain)
let gain_phase = 180 / pi * cph(gain)
meas ac ugf_hz when gain_mag = 1 fall = 1
meas ac phase_ugf find gain_phase at = ugf_hz
let gain_db = db(gain_mag[0])
let ugf_mhz = ugf_hz / 1e6
let pm_deg = 180 + phase_ugf
print gain_db ugf_mhz pm_deg
.endc
.end
