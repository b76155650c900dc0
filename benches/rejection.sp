common-mode and supply rejection of the OTA at 1 kHz
* ----------------------------------------------------------------------------
* rejection.sp   CMRR and PSRR at 1 kHz
* ----------------------------------------------------------------------------

* cmrr_db is the differential gain over the gain from a common-mode input to
* OUT, and psrr_db the differential gain over the gain from VDD to OUT, both
* as 20 log10 of the ratio of magnitudes, so good rejection is positive.
*
* The loop is closed at DC from OUT to INN through 1e12 H, which holds the
* buffer's operating point, and opened at AC through 1 F at INN. All three
* gains are taken in this one set-up, and the differential gain is divided
* by the measured v(inp) - v(inn). Only the VDD port carries the supply
* signal. IREF is a current source, so its own supply does not matter, and
* EN is held by a quiet source.

vdd   vdd   0    dc {vdd} ac 0
vref  ref   0    {vdd}
ven   en    0    {vdd}
iref  ref   iref 27.5n
vinp  inp   0    dc 0.3 ac 0
vinn  drive 0    dc 0 ac 0

xdut  vdd 0 inp inn out en iref vbn vnr vl ota
cl    out   0    2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn  vbn   0    1t
rvnr  vnr   0    1t
rvl   vl    0    1t

lfb   out   inn  1e12
cin   inn   drive 1

.control
set noaskquit

* differential
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = 0.5
alter @vinn[acphase] = 180
ac lin 1 1k 1k
let gain_dm = v(out) / (v(inp) - v(inn))
set run_dm = $curplot

* common mode
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 0
ac lin 1 1k 1k
let gain_cm = v(out) / ((v(inp) + v(inn)) / 2)
set run_cm = $curplot

* supply
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vdd[acmag] = 1
ac lin 1 1k 1k
let gain_vdd = v(out) / v(vdd)

* figures
let gain_dm = {$run_dm}.gain_dm
let gain_cm = {$run_cm}.gain_cm
let cmrr_db = db(gain_dm) - db(gain_cm)
let psrr_db = db(gain_dm) - db(gain_vdd)
print cmrr_db psrr_db
.endc
.end
