pair systematic offset of the common-centroid pairs
* ----------------------------------------------------------------------------
* pair.sp   VGS(A) - VGS(B) of each pair at equal drain current
* ----------------------------------------------------------------------------

* Each half is diode-connected and fed the same current, so the difference
* of the two gate voltages is the offset that the layout adds. Every pair
* runs at the highest current density the OTA may use (jota, per um of
* gate width) and at ten times that, where wiring resistance shows most.

.param jota = 1u

* The default tolerances leave about 1 uV of error on a 0.5 V node, as
* much as one per cent of the limit, so the solution is tightened.
.options reltol=1e-7 vntol=1e-10 abstol=1e-15

.param ws   = 20
.param wm   = 20
.param wl   = 40

* pair_s, nfet_01v8_lvt, 8 fingers of 2.5 um per device
xs1   sa1 sb1 sa1 sb1 0 0 pair_s
is1a  0 sa1 {jota*ws}
is1b  0 sb1 {jota*ws}
xs10  sa10 sb10 sa10 sb10 0 0 pair_s
is10a 0 sa10 {10*jota*ws}
is10b 0 sb10 {10*jota*ws}

* pair_m, nfet_01v8_lvt, 4 fingers of 5 um per device
xm1   ma1 mb1 ma1 mb1 0 0 pair_m
im1a  0 ma1 {jota*wm}
im1b  0 mb1 {jota*wm}
xm10  ma10 mb10 ma10 mb10 0 0 pair_m
im10a 0 ma10 {10*jota*wm}
im10b 0 mb10 {10*jota*wm}

* pair_l, pfet_01v8_lvt, 8 fingers of 5 um per device
vdd   vdd 0 {vdd}
xl1   la1 lb1 la1 lb1 vdd vdd pair_l
il1a  la1 0 {jota*wl}
il1b  lb1 0 {jota*wl}
xl10  la10 lb10 la10 lb10 vdd vdd pair_l
il10a la10 0 {10*jota*wl}
il10b lb10 0 {10*jota*wl}

* ----------------------------------------------------------------------------
* Drain capacitance
* ----------------------------------------------------------------------------

* A third copy of each pair sits at the stage's operating point, gates and
* drains at mid supply. Both drains are driven by equal AC sources, so the
* capacitance between them carries no current and each source sees the
* drain's capacitance to every held node.
.csparam fcap = 1e6
vcm   cm 0 {vdd/2}

xsc   sca scb cm cm 0 0 pair_s
vsca  sca 0 dc {vdd/2} ac 1
vscb  scb 0 dc {vdd/2} ac 1

xmc   mca mcb cm cm 0 0 pair_m
vmca  mca 0 dc {vdd/2} ac 1
vmcb  mcb 0 dc {vdd/2} ac 1

xlc   lca lcb cm cm vdd vdd pair_l
vlca  lca 0 dc {vdd/2} ac 1
vlcb  lcb 0 dc {vdd/2} ac 1

.control
op

* Signed VGS(A) - VGS(B) in uV; for the PMOS pair VSG(A) - VSG(B)
let s_1   = (v(sa1) - v(sb1)) * 1e6
let s_10  = (v(sa10) - v(sb10)) * 1e6
let m_1   = (v(ma1) - v(mb1)) * 1e6
let m_10  = (v(ma10) - v(mb10)) * 1e6
let l_1   = (v(lb1) - v(la1)) * 1e6
let l_10  = (v(lb10) - v(la10)) * 1e6

* Systematic figures at both densities, absolute
let s_abs_1  = abs(s_1)
let s_abs_10 = abs(s_10)
let m_abs_1  = abs(m_1)
let m_abs_10 = abs(m_10)
let l_abs_1  = abs(l_1)
let l_abs_10 = abs(l_10)
echo "s_dvgs_uv = $&s_abs_1"
echo "s_dvgs_uv = $&s_abs_10"
echo "m_dvgs_uv = $&m_abs_1"
echo "m_dvgs_uv = $&m_abs_10"
echo "l_dvgs_uv = $&l_abs_1"
echo "l_dvgs_uv = $&l_abs_10"

* Signed figures at the OTA's density, for the spread over mismatch
echo "s_delta_uv = $&s_1"
echo "m_delta_uv = $&m_1"
echo "l_delta_uv = $&l_1"

* Gate voltage of pair_s at the OTA's density, for the hand check
let s_vgs = v(sa1) * 1e3
echo "s_vgs_mv = $&s_vgs"

* Signed C(DA) - C(DB) in fF; a source's current flows into the pair as -i
ac lin 1 $&fcap $&fcap
let w_cap = 2 * pi * $&fcap * 1e-15
let s_dcap = imag(i(vscb) - i(vsca)) / w_cap
let m_dcap = imag(i(vmcb) - i(vmca)) / w_cap
let l_dcap = imag(i(vlcb) - i(vlca)) / w_cap
echo "s_dcap_ff = $&s_dcap"
echo "m_dcap_ff = $&m_dcap"
echo "l_dcap_ff = $&l_dcap"
.endc
.end
