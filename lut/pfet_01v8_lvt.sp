gm/ID sweep of pfet_01v8_lvt with the bulk on the gate
* ----------------------------------------------------------------------------
* pfet_01v8_lvt.sp   gm/ID sweep of pfet_01v8_lvt, bulk on gate
* ----------------------------------------------------------------------------

* Kit section, temperature and drain grid of the run
.include run.spi

* Every junction diode carries gmin in parallel, and the default 1e-12 S
* passes more current than the reverse leakage, so gmin is lowered to let
* ibs and ibd read the junctions alone.
.options gmin=1e-15

* Sizes are written as plain numbers, as the project's netlists and Magic's
* extraction write them. Every grid length from 0.5 um up lies on an edge
* between two of the kit's length bins, and ngspice takes the bin that starts
* at a length written as a number, but the bin that ends there when the length
* or width comes from a .param expression. At ss and ff the two bins differ
* (by 2.9 % in current for the pfet at 0.5 um, ss 0 C), so an expression here
* gave tables that no netlist of the project reproduces.
* W = 10 um; as = ad = 0.29 um x W; ps = pd = 2 (W + 0.29) um

* ----------------------------------------------------------------------------
* Devices
* ----------------------------------------------------------------------------

* One device per gate length, instance named by L in nm, source on ground
* and the n-well on the gate
xl350  d g 0 g sky130_fd_pr__pfet_01v8_lvt W=10 L=0.35 nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl500  d g 0 g sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5  nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl1000 d g 0 g sky130_fd_pr__pfet_01v8_lvt W=10 L=1    nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl2000 d g 0 g sky130_fd_pr__pfet_01v8_lvt W=10 L=2    nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58
xl4000 d g 0 g sky130_fd_pr__pfet_01v8_lvt W=10 L=4    nf=1 as=2.9 ad=2.9 ps=20.58 pd=20.58

vsg  0 g 0
vsd  0 d 0

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------

.control
save v(g) v(d)
foreach inst xl350 xl500 xl1000 xl2000 xl4000
  foreach value id gm gds gmbs cgg vth ibs ibd
    save @m.{$inst}.msky130_fd_pr__pfet_01v8_lvt[{$value}]
  end
end

set wr_singlescale
set wr_vecnames
dc vsg 0 0.6 0.05 vsd $&drain_first $&drain_last $&drain_step
wrdata sweep.txt all
.endc

.end
