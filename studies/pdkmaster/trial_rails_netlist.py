# ======================================================================
# trial_rails_netlist.py   flexcell with PC/PCB rails and netlist input
# ======================================================================

import inspect
import traceback

import pdkmaster.io.spice as _spice
from pdkmaster.technology import geometry as _geometry
from c4m.flexcell import activecolumnscell as _columns
from c4m.flexcell import cell as _cell
from c4m.flexcell import factory as _factory
from c4m.pdk import ihpsg13g2 as _kit

import flexgen
import kitdrc

HEIGHT = 5.04
WELL_EDGE = 2.52
RAIL_HALF = 0.22
PC_Y, PCB_Y, M2_RAIL = 4.20, 0.84, 0.40
NMOS_W, PMOS_W = 0.74, 1.12

TGINV_SPICE = """\
.subckt rc_tginv0_1 A A_N PC Y VDD VSS
XMP Y A PC VDD sg13_lv_pmos w=1.12u l=0.13u
XMN Y A_N PC VSS sg13_lv_nmos w=0.74u l=0.13u
.ends
"""


def attempt(label, action):
    try:
        result = action()
    except Exception as error:
        last = traceback.extract_tb(error.__traceback__)[-1]
        where = f"{last.filename.split('site-packages/')[-1]}:{last.lineno}"
        print(f"[{label}] {type(error).__name__}: {error}  ({where})")
        return None
    print(f"[{label}] accepted -> {result!r}"[:300])
    return result


# ======================================================================
# What the API offers
# ======================================================================

print("StdCellCanvas parameters:",
      ", ".join(inspect.signature(_factory.StdCellCanvas.__init__).parameters)[6:])
print("StdCellFactory cell methods:",
      ", ".join(name for name, _ in inspect.getmembers(_factory.StdCellFactory, inspect.isfunction)
                if not name.startswith("_") and not name.startswith("add_")))
source = inspect.getsource(_cell.StdCellT.__init__)
print("StdCellT.__init__ fixed nets:",
      [line.strip() for line in source.splitlines() if "new_net" in line])
print("MOS w_size choices:",
      [line.strip() for line in inspect.getsource(_columns._MOS.__init__).splitlines()
       if "w_s =" in line])
print("pdkmaster.io.spice public names:",
      [name for name in dir(_spice) if not name.startswith("_")])
readers = [name for name in dir(_spice) if not name.startswith("_") and any(word in name.lower() for word in ("read", "parse", "import", "load"))]
print("netlist readers in pdkmaster.io.spice:", readers or "none")

# ======================================================================
# Direct requests that the API has no slot for
# ======================================================================

base = _kit.stdcellcanvas
nmos = _kit.tech.primitives["sg13g2_lv_nmos"]
pmos = _kit.tech.primitives["sg13g2_lv_pmos"]
common = dict(
    tech=_kit.tech, nmos=nmos, pmos=pmos, cell_height=HEIGHT,
    cell_horplacement_grid=0.48, well_edge_height=WELL_EDGE,
)

attempt("canvas with Metal2 pc rail argument", lambda: _factory.StdCellCanvas(
    **common, nmos_min_w=NMOS_W, pmos_min_w=PMOS_W,
    m1_vssrail_width=RAIL_HALF, m1_vddrail_width=RAIL_HALF, m2_pc_rail_width=M2_RAIL,
))
attempt("canvas with supply net names", lambda: _factory.StdCellCanvas(
    **common, nmos_min_w=NMOS_W, pmos_min_w=PMOS_W,
    m1_vssrail_width=RAIL_HALF, m1_vddrail_width=RAIL_HALF, supply_nets=("VDD", "VSS"),
))
attempt("canvas with 0.48 um site grid", lambda: _factory.StdCellCanvas(
    **common, nmos_min_w=NMOS_W, pmos_min_w=PMOS_W,
    m1_vssrail_width=RAIL_HALF, m1_vddrail_width=RAIL_HALF,
).routinggauge)

# ======================================================================
# Transmission gate written in the ActiveColumnsCell language
# ======================================================================

class TransmissionGate(_columns.ActiveColumnsCell):
    def __init__(self, *, name, fab, w_size="min", rename_supplies=False):
        self._w_size = w_size
        self._rename_supplies = rename_supplies
        super().__init__(name=name, fab=fab)

    def build_generator(self):
        circuit = self.circuit
        if self._rename_supplies:
            circuit.new_net(name="VDD", external=True)
        a = circuit.new_net(name="A", external=True)
        a_n = circuit.new_net(name="A_N", external=True)
        pc = circuit.new_net(name="PC", external=True)
        y = circuit.new_net(name="Y", external=True)

        # A_N pad left of the PC column and A pad right of the Y column, so
        # neither gate pin shares an x position with a source/drain column.
        a_n_pad = self.polypad(name="a_n_pad", net=a_n)
        pc_nsd = self.signal_nsd(name="pc_nsd", net=pc, with_contact=True)
        pc_psd = self.signal_psd(name="pc_psd", net=pc, with_contact=True)
        source = self.activecolumn(
            name="pc_sd", connect=False, elements=(pc_nsd, pc_psd), left=a_n_pad)

        nmos = self.nmos(name="XMN", net=a_n, w_size=self._w_size)
        pmos = self.pmos(name="XMP", net=a, w_size=self._w_size)
        gates = self.activecolumn(name="gates", connect=False, elements=(nmos, pmos))

        y_nsd = self.signal_nsd(name="y_nsd", net=y, with_contact=True)
        y_psd = self.signal_psd(name="y_psd", net=y, with_contact=True)
        drain = self.activecolumn(name="y_sd", connect=False, elements=(y_nsd, y_psd))

        a_n_pin = self.m1pin(name="a_n_pin", elements=a_n_pad)
        pc_pin = self.m1pin(name="pc_pin", elements=(pc_nsd, pc_psd), left=a_n_pad)
        y_pin = self.m1pin(name="y_pin", elements=(y_nsd, y_psd))
        a_pad = self.polypad(name="a_pad", net=a, left=y_pin)
        a_pin = self.m1pin(name="a_pin", elements=a_pad)

        a_n_row = self.polyrow(name="a_n_row", elements=(a_n_pad, nmos))
        a_row = self.polyrow(name="a_row", elements=(pmos, a_pad))

        return self.constraints(
            activecolumns=(source, gates, drain),
            polyrows=(a_n_row.multipolyrow, a_row.multipolyrow),
            m1rows=(),
            m1columns=(a_n_pin.multim1column, pc_pin.multim1column,
                       y_pin.multim1column, a_pin.multim1column),
        )


def tg_library(grid):
    stdcanvas = _factory.StdCellCanvas(
        **{**common, "cell_horplacement_grid": grid},
        nmos_min_w=NMOS_W, pmos_min_w=PMOS_W,
        m1_vssrail_width=RAIL_HALF, m1_vddrail_width=RAIL_HALF,
    )
    return flexgen.library(f"TrialTG_{grid}", stdcanvas)


lib, fab = tg_library(0.48)
attempt("mos w_size='1.12'", lambda: fab.getcreate_cell(
    name="tg_wnum", cell_class=TransmissionGate, w_size="1.12"))
attempt("extra VDD net beside vdd", lambda: [
    net.name for net in fab.getcreate_cell(
        name="tg_vdd", cell_class=TransmissionGate, rename_supplies=True).circuit.nets])

lib, fab = tg_library(0.48)
cell = attempt("transmission gate on RampSite grid", lambda: fab.getcreate_cell(
    name="rc_tginv0_1", cell_class=TransmissionGate))
if cell is None:
    lib, fab = tg_library(base._cell_horplacement_grid)
    cell = attempt("transmission gate on default 0.80 um grid", lambda: fab.getcreate_cell(
        name="rc_tginv0_1", cell_class=TransmissionGate))

# ======================================================================
# Metal2 rails added through the circuit layouter
# ======================================================================

if cell is not None:
    flexgen.describe(cell)
    print("generated netlist:")
    print(_kit.netlistfab.export_circuit(cell.circuit).strip())
    print("wanted netlist:")
    print(TGINV_SPICE.strip())

    circuit, layouter = cell.circuit, cell.layouter
    metal1 = _kit.tech.primitives["Metal1"]
    for net_name in ("A_N", "PC", "Y", "A"):
        box = layouter.layout.bounds(mask=metal1.mask, net=circuit.nets[net_name])
        inside = -1e-6 <= box.left and box.right <= cell.width + 1e-6
        print(f"  Metal1 {net_name:<4} x {box.left:.3f} .. {box.right:.3f}"
              f" {'inside' if inside else 'OUTSIDE'} boundary 0 .. {cell.width:.3f}")
    metal2 = _kit.tech.primitives["Metal2"]
    via1 = _kit.tech.primitives["Via1"]
    width = cell.width
    pcb = attempt("new external PCB net after generation",
                  lambda: circuit.new_net(name="PCB", external=True))
    pc = circuit.nets["PC"]

    def rail(net, centre):
        shape = _geometry.Rect(left=0.0, bottom=centre - 0.5*M2_RAIL,
                               right=width, top=centre + 0.5*M2_RAIL)
        return layouter.add_wire(net=net, wire=metal2, pin=metal2.pin, shape=shape)

    attempt("Metal2 PC rail via add_wire", lambda: rail(pc, PC_Y))
    if pcb is not None:
        attempt("Metal2 PCB rail via add_wire", lambda: rail(pcb, PCB_Y))

    def pc_via():
        column = layouter.layout.bounds(mask=metal1.mask, net=pc)
        if not (column.bottom <= PC_Y <= column.top):
            raise ValueError(f"PC Metal1 column {column} does not cross y = {PC_Y}")
        return layouter.add_wire(net=pc, wire=via1, x=column.center.x, y=PC_Y)
    attempt("Via1 from PC column to PC rail", pc_via)

    paths = attempt("GDS export", lambda: flexgen.write_gds(lib, [cell.name], "tg"))
    if paths:
        kitdrc.run(paths[cell.name], cell.name, flexgen.OUT / "drc_tg")

    def rename():
        circuit.nets["vdd"].name = "VDD"
        return circuit.nets["vdd"]
    attempt("rename vdd to VDD after generation, look up by old key", rename)
    attempt("look up renamed net by new key", lambda: circuit.nets["VDD"])
    attempt("membership test after rename", lambda: "VDD" in circuit.nets)
