case 1 stage 1 load VSG over temperature and its effect on stage 2
* ----------------------------------------------------------------------------
* case1_vsg_temp.sp   PMOS load VSG over temperature
* ----------------------------------------------------------------------------

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

* ----------------------------------------------------------------------------
* Stage 1 loads
* ----------------------------------------------------------------------------

* M1 with its bulk on its gate, as in stage 1, fed a fixed current. The
* bulk-source junction is forward biased by VSG and its current is left in.
vdd    vdd 0 0.6
xm1lo  xlo xlo vdd xlo sky130_fd_pr__pfet_01v8_lvt W=4 L=1
ilo    xlo 0 0.5u
xm1hi  xhi xhi vdd xhi sky130_fd_pr__pfet_01v8_lvt W=4 L=1
ihi    xhi 0 2u

* ----------------------------------------------------------------------------
* Stage 2 inputs
* ----------------------------------------------------------------------------

* Gates are set from .control to the X level found at 0 C and at 85 C.
vdlo   dlo 0 0.3
vglo   glo 0 0.3
xinlo  dlo glo 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1
vdhi   dhi 0 0.3
vghi   ghi 0 0.3
xinhi  dhi ghi 0 0 sky130_fd_pr__nfet_01v8_lvt W=4 L=1

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Load VSG at 0, 27 and 85 C
* ----------------------------------------------------------------------------

option temp=27
op
let vsg_lo = (v(vdd) - v(xlo)) * 1e3
let vsg_hi = (v(vdd) - v(xhi)) * 1e3
echo "vsg_0u5_27c_mv = $&vsg_lo"
echo "vsg_2u_27c_mv = $&vsg_hi"

option temp=0
op
let vsg_lo = (v(vdd) - v(xlo)) * 1e3
let vsg_hi = (v(vdd) - v(xhi)) * 1e3
echo "vsg_0u5_0c_mv = $&vsg_lo"
echo "vsg_2u_0c_mv = $&vsg_hi"
set xlo_cold = $&v(xlo)
set xhi_cold = $&v(xhi)
set vsglo_cold = $&vsg_lo
set vsghi_cold = $&vsg_hi

option temp=85
op
let vsg_lo = (v(vdd) - v(xlo)) * 1e3
let vsg_hi = (v(vdd) - v(xhi)) * 1e3
echo "vsg_0u5_85c_mv = $&vsg_lo"
echo "vsg_2u_85c_mv = $&vsg_hi"
set xlo_hot = $&v(xlo)
set xhi_hot = $&v(xhi)

* Fall of VSG from 0 to 85 C, equal to the rise of X
let dvsg_lo = $vsglo_cold - vsg_lo
let dvsg_hi = $vsghi_cold - vsg_hi
echo "dvsg_0u5_mv = $&dvsg_lo"
echo "dvsg_2u_mv = $&dvsg_hi"

* ----------------------------------------------------------------------------
* Stage 2 current at the cold and hot X levels
* ----------------------------------------------------------------------------

option temp=85
alter vglo dc = $xlo_cold
alter vghi dc = $xhi_cold
op
set idlo_xcold_85c = $&@m.xinlo.msky130_fd_pr__nfet_01v8_lvt[id]
set idhi_xcold_85c = $&@m.xinhi.msky130_fd_pr__nfet_01v8_lvt[id]
alter vglo dc = $xlo_hot
alter vghi dc = $xhi_hot
op
set idlo_xhot_85c = $&@m.xinlo.msky130_fd_pr__nfet_01v8_lvt[id]
set idhi_xhot_85c = $&@m.xinhi.msky130_fd_pr__nfet_01v8_lvt[id]

option temp=0
alter vglo dc = $xlo_cold
alter vghi dc = $xhi_cold
op
set idlo_xcold_0c = $&@m.xinlo.msky130_fd_pr__nfet_01v8_lvt[id]
set idhi_xcold_0c = $&@m.xinhi.msky130_fd_pr__nfet_01v8_lvt[id]
alter vglo dc = $xlo_hot
alter vghi dc = $xhi_hot
op
set idlo_xhot_0c = $&@m.xinlo.msky130_fd_pr__nfet_01v8_lvt[id]
set idhi_xhot_0c = $&@m.xinhi.msky130_fd_pr__nfet_01v8_lvt[id]

* ----------------------------------------------------------------------------
* Results
* ----------------------------------------------------------------------------

let xlo_cold = $xlo_cold * 1e3
let xlo_hot  = $xlo_hot * 1e3
let xhi_cold = $xhi_cold * 1e3
let xhi_hot  = $xhi_hot * 1e3
echo "x_0u5_0c_mv = $&xlo_cold"
echo "x_0u5_85c_mv = $&xlo_hot"
echo "x_2u_0c_mv = $&xhi_cold"
echo "x_2u_85c_mv = $&xhi_hot"

let id_lo_cold_85 = $idlo_xcold_85c * 1e9
let id_lo_hot_85  = $idlo_xhot_85c * 1e9
let id_lo_cold_0  = $idlo_xcold_0c * 1e9
let id_lo_hot_0   = $idlo_xhot_0c * 1e9
let id_hi_cold_85 = $idhi_xcold_85c * 1e9
let id_hi_hot_85  = $idhi_xhot_85c * 1e9
let id_hi_cold_0  = $idhi_xcold_0c * 1e9
let id_hi_hot_0   = $idhi_xhot_0c * 1e9
echo "id_0u5_xcold_0c_na = $&id_lo_cold_0"
echo "id_0u5_xhot_0c_na = $&id_lo_hot_0"
echo "id_0u5_xcold_85c_na = $&id_lo_cold_85"
echo "id_0u5_xhot_85c_na = $&id_lo_hot_85"
echo "id_2u_xcold_0c_na = $&id_hi_cold_0"
echo "id_2u_xhot_0c_na = $&id_hi_hot_0"
echo "id_2u_xcold_85c_na = $&id_hi_cold_85"
echo "id_2u_xhot_85c_na = $&id_hi_hot_85"

* Gate shift alone, at a fixed temperature
let ratio_lo_0  = id_lo_hot_0 / id_lo_cold_0
let ratio_lo_85 = id_lo_hot_85 / id_lo_cold_85
let ratio_hi_0  = id_hi_hot_0 / id_hi_cold_0
let ratio_hi_85 = id_hi_hot_85 / id_hi_cold_85
echo "ratio_0u5_0c = $&ratio_lo_0"
echo "ratio_0u5_85c = $&ratio_lo_85"
echo "ratio_2u_0c = $&ratio_hi_0"
echo "ratio_2u_85c = $&ratio_hi_85"

* Gate shift and device temperature together, hot over cold
let ratio_lo_both = id_lo_hot_85 / id_lo_cold_0
let ratio_hi_both = id_hi_hot_85 / id_hi_cold_0
echo "ratio_0u5_hot_cold = $&ratio_lo_both"
echo "ratio_2u_hot_cold = $&ratio_hi_both"

* Gate voltage per e-fold of current over the X shift
let efold_lo_0  = (xlo_hot - xlo_cold) / ln(ratio_lo_0)
let efold_lo_85 = (xlo_hot - xlo_cold) / ln(ratio_lo_85)
let efold_hi_0  = (xhi_hot - xhi_cold) / ln(ratio_hi_0)
let efold_hi_85 = (xhi_hot - xhi_cold) / ln(ratio_hi_85)
echo "efold_0u5_0c_mv = $&efold_lo_0"
echo "efold_0u5_85c_mv = $&efold_lo_85"
echo "efold_2u_0c_mv = $&efold_hi_0"
echo "efold_2u_85c_mv = $&efold_hi_85"
.endc
.end
