"""Kit standard-cell reference benches: the numbers our own cells are graded against.
The kit netlist is included in place (never copied); port order is read from its .subckt line."""
import re
from pathlib import Path

from .sim import header, run_deck, subckt_ports
from .tech import CORNERS, PLATFORM, STDCELL

KIT_SPICE = STDCELL / "spice" / "sg13g2_stdcell.spice"
KIT_LEF = PLATFORM / "lef" / "sg13g2_stdcell.lef"
INVERTING = {"sg13g2_inv_1": True, "sg13g2_buf_1": False, "sg13g2_buf_4": False}
PERIOD = 4e-9          # long enough for the slow corner to settle within each half period
T0 = 0.2e-9            # first input edge; before it the DC operating point holds


def extract_kit_cell(cell: str, out: Path) -> Path:
    """The kit cell read from the kit's GDS (at run time, written only under `out`) and extracted by
    klayout-pex with our own cells' settings; returns the extracted netlist."""
    import klayout.db as kdb
    from .signoff import run_pex
    src = kdb.Layout()
    src.read(str(STDCELL / "gds" / "sg13g2_stdcell.gds"))
    ly = kdb.Layout()
    ly.dbu = src.dbu
    ly.create_cell(cell).copy_tree(src.cell(cell))
    gds = Path(out) / f"{cell}.gds"
    gds.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(gds))
    return run_pex(gds, STDCELL / "cdl" / "sg13g2_stdcell.cdl", cell, Path(out) / "pex")


def lef_size(cell, lef=KIT_LEF):
    """(W, H) in um from the MACRO's SIZE line."""
    m = re.search(rf"^MACRO {re.escape(cell)}\s*$.*?^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", lef.read_text(), re.M | re.S)
    if not m:
        raise ValueError(f"{cell} not in {lef}")
    return float(m.group(1)), float(m.group(2))


def kit_cell_bench(cell, corner, load_f, slew_s, workdir=None) -> dict:
    """Delay (50 %), transition (20-80 %) and VDD energy per output transition of a kit 1-in/1-out cell.
    Times in s, energy in J, area in um2."""
    _, vdd, _ = CORNERS[corner]
    ramp = slew_s / 0.6                                   # 20-80 % is 60 % of a linear ramp
    ports = subckt_ports(KIT_SPICE, cell)
    out = next(p for p in ports if p not in ("A", "VDD", "VSS"))
    conn = {"A": "a", "VDD": "vsup", "VSS": "0", out: "y"}
    half = PERIOD / 2 - ramp
    inv = INVERTING[cell]
    edge_r, edge_f = ("FALL", "RISE") if inv else ("RISE", "FALL")   # input edge causing output rise / fall
    lo, mid, hi = 0.2 * vdd, 0.5 * vdd, 0.8 * vdd
    deck = f"""* kit bench {cell} {corner}
{header(corner)}.include {KIT_SPICE}
VSUP vsup 0 {vdd}
VIN a 0 PULSE(0 {vdd} {T0:.4e} {ramp:.4e} {ramp:.4e} {half:.4e} {PERIOD:.4e})
XDUT {' '.join(conn[p] for p in ports)} {cell}
CL y 0 {load_f:.4e}
.tran 1p {T0 + 1.5 * PERIOD:.4e}
.meas tran tp_rise TRIG v(a) VAL={mid} {edge_r}=1 TARG v(y) VAL={mid} RISE=1
.meas tran tp_fall TRIG v(a) VAL={mid} {edge_f}=1 TARG v(y) VAL={mid} FALL=1
.meas tran tr_rise TRIG v(y) VAL={lo} RISE=1 TARG v(y) VAL={hi} RISE=1
.meas tran tr_fall TRIG v(y) VAL={hi} FALL=1 TARG v(y) VAL={lo} FALL=1
.meas tran qsup INTEG i(VSUP) FROM={T0 / 2:.4e} TO={T0 / 2 + PERIOD:.4e}
.end
"""
    r = run_deck(deck, workdir, name=f"kit_{cell}_{corner}")
    w, h = lef_size(cell)
    return {"cell": cell, "corner": corner, "load_f": load_f, "slew_s": slew_s,
            "tp_rise": r["tp_rise"], "tp_fall": r["tp_fall"], "tr_rise": r["tr_rise"], "tr_fall": r["tr_fall"],
            # one full cycle = one rising + one falling output; supply current is negative when delivering
            "energy_j": -r["qsup"] * vdd / 2, "w_um": w, "h_um": h, "area_um2": round(w * h, 4)}


if __name__ == "__main__":
    for c in ("sg13g2_buf_1", "sg13g2_buf_4"):
        for k in ("typ", "slow"):
            d = kit_cell_bench(c, k, 20e-15, 50e-12)
            print(f"{c:14s} {k:4s} tp r/f {d['tp_rise']*1e12:6.1f}/{d['tp_fall']*1e12:6.1f} ps  "
                  f"tr r/f {d['tr_rise']*1e12:6.1f}/{d['tr_fall']*1e12:6.1f} ps  "
                  f"E {d['energy_j']*1e15:6.2f} fJ  area {d['area_um2']} um2 ({d['w_um']} x {d['h_um']})")
