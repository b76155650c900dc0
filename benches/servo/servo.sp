loop gain of the bias cell's three servo loops, Tian probe
* ----------------------------------------------------------------------------
* servo.sp   servo loops of ota_bias with the OTA as a buffer
* ----------------------------------------------------------------------------

* The runner puts the corner's model lines and a copy of the netlist in
* front of this deck. In the copy each servo is broken at its error
* amplifier by a Tian probe inside ota_bias, whose sources carry no AC
* magnitude until a run sets one, so the three probes sit in one netlist.
* The runner writes both load cases and every loop's two AC runs in place
* of the line @runs@. The plant of the VL loop is run on the same bench,
* with an operating point and one AC point in place of that line.

vdd  vdd  0    {vdd}
vref ref  0    {vdd}
ven  en   0    {vdd}
iref ref  iref 27.5n
vinp inp  0    0.3

xdut vdd 0 inp out out en iref vbn vnr vl ota
cl   out  0    2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0    1t
rvnr vnr  0    1t
rvl  vl   0    1t

* Rail loads
cvbn vbn  0    1e-18
cvnr vnr  0    1e-18
cvl  vl   0    1e-18

* The operating point is bounded by iteration counts and every sweep by its
* points, so the run needs no wall-clock limit.
.options itl1=100 gminsteps=1 srcsteps=1

.control
set noaskquit
set numdgt = 12
set wr_singlescale
set wr_vecnames
@runs@
.endc
.end
