# ----------------------------------------------------------------------------
# test_ota_settle.py   rails and output after EN rises
# ----------------------------------------------------------------------------

from conftest import ROOT, figures_of, ngspice

DECK = """enable step of the OTA as a unity-gain buffer
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include {netlist}
vdd  vdd  0 0.6
vref ref  0 0.6
ven  en   0 pwl(0 0 1u 0 1.1u 0.6)
iref ref  iref 27.5n
vinp inp  0 0.3
xdut vdd 0 inp out out en iref vbn vnr vl ota
cl   out  0 2p

* Observer on each rail port, so the port has a DC path behind its string
rvbn vbn  0 1t
rvnr vnr  0 1t
rvl  vl   0 1t
.control
tran 50n 100u
foreach node vbn vnr vl out
  meas tran {$node}_high max v({$node}) from=60u to=100u
  meas tran {$node}_low min v({$node}) from=60u to=100u
  let {$node}_swing = {$node}_high - {$node}_low
  print {$node}_swing
end
.endc
.end
"""

# Rails and output must sit still 60 us after EN rises, within 10 mV.
SWING_LIMIT = 0.01


def swings(tmp_path, pdk_root):
    deck = DECK.replace("{pdk}", str(pdk_root)).replace("{netlist}", str(ROOT / "views/ota.spice"))
    (tmp_path / "settle.sp").write_text(deck)
    run = ngspice(tmp_path, "settle.sp")
    assert run.returncode == 0, run.stderr
    figures = figures_of(run.stdout)
    found = {}
    for node in ("vbn", "vnr", "vl", "out"):
        values = figures.get(f"{node}_swing", [])
        assert len(values) == 1, f"{node}_swing not printed"
        found[node] = values[0]
    return found


def test_rails_and_output_settle_after_enable(tmp_path, pdk_root):
    found = swings(tmp_path, pdk_root)
    print(", ".join(f"{node} {1e3 * value:.1f} mV" for node, value in found.items()))
    for node, value in found.items():
        assert value <= SWING_LIMIT, f"{node} swings {1e3 * value:.1f} mV"
