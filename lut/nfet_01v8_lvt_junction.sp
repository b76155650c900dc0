Junction sweep of nfet_01v8_lvt
* ----------------------------------------------------------------------------
* nfet_01v8_lvt_junction.sp   drain and source junctions of nfet_01v8_lvt
* ----------------------------------------------------------------------------

* Kit section and temperature of the run
.include run.spi

* gmin as in the gm/ID decks. It adds gmin x vj to every junction, and
* lut/junction.py takes that term out again.
.options gmin=1e-15

* Sizes are plain numbers, as in the gm/ID decks. Four diffusions tell the
* area, the perimeter away from the gate, the gate edge and the model's
* junction width apart: two areas and two perimeters at W = 10 um, and the
* same diffusion as the first at W = 20 um. lut/junction.py reads W, as and
* ps from these lines, and each device has ad = as and pd = ps.

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

* Gate, drain and source on ground, so that no channel current flows
xbase 0 0 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xarea 0 0 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 as=5.8 ad=5.8 ps=20.58 pd=20.58
xside 0 0 0 b sky130_fd_pr__nfet_01v8_lvt W=10 L=1 nf=1 as=2.9 ad=2.9 ps=30.58 pd=30.58
xwide 0 0 0 b sky130_fd_pr__nfet_01v8_lvt W=20 L=1 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

* Forward bias of every junction, bulk above the n+ diffusion
vj  b 0 0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
save v(b)
foreach inst xbase xarea xside xwide
  foreach value ibs ibd
    save @m.{$inst}.msky130_fd_pr__nfet_01v8_lvt[{$value}]
  end
end

set wr_singlescale
set wr_vecnames
dc vj -0.65 0.6 0.01
wrdata sweep.txt all
.endc

.end
