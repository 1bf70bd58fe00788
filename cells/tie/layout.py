"""Layout of the tie cells."""

from jetway import rules as r
from jetway.draw import Cell
from jetway.strips import HALF_CUT, POLY_PAD, Column as C, Gate as G, Node as N, Router, Spread
from jetway.template import T

from .circuit import CELLS

HP = r.snap(POLY_PAD / 2)
SUPPLY = {"nmos": "VSS", "pmos": "VDD"}


def roles(c):
    """The diode, the keeper and the output device of a tie: the diode has gate and drain joined."""
    diode = next(d for d in c.devices if d.d == d.g)
    keeper = next(d for d in c.devices if d.kind == diode.kind and d is not diode)
    output = next(d for d in c.devices if d.kind != diode.kind)
    return diode, keeper, output


def columns(c):
    diode, keeper, output = roles(c)

    def g(d, name):
        return G(d.g, d.w, d.l, name)

    # put the diode and the output device on one gate line, the keeper beside the diode's drain
    near = [N(SUPPLY[diode.kind]), g(diode, "D"), N(diode.d, "G.d"), g(keeper, "K"), N(SUPPLY[diode.kind])]
    far = [N(SUPPLY[output.kind]), g(output, "O"), N(output.d, "O.d"), None, None]
    n, p = (near, far) if diode.kind == "nmos" else (far, near)
    return [C(a, b) for a, b in zip(n, p)]


def route(cell, plan, c):
    w = Router(cell, plan)
    x = w.x
    diode, keeper, output = roles(c)
    sites = T.m2_track_x(cell.width)

    # lay the gate lane a track inside the diode's row, the output lane under the band
    y_gate = T.track_y[1] if diode.kind == "nmos" else T.track_y[-2]
    y_out = T.track_y[2]
    n_top = max(plan.span("n", col.n)[1] for col in plan.columns if col.n is not None)
    p_bot = min(plan.span("p", col.p)[0] for col in plan.columns if col.p is not None)
    clear = max(r.Gat_d + HP, r.Cnt_e + HALF_CUT)
    for y in (y_gate, y_out):
        if not n_top + clear - 1e-9 <= y <= p_bot - clear + 1e-9:
            raise ValueError(f"{cell.name}: a lane at {y} um lies too near the Activ")

    # join the diode's drain to its gate
    w.stub("G.d", y_gate)
    w.m1h(y_gate, x("D"), x("G.d"))
    w.pc(x("D"), y_gate)

    # run the output drain to the keeper's gate, the pin on the drain
    w.stub("O.d", y_out)
    w.m1h(y_out, x("O.d"), x("K"))
    w.gate_to("K", y_out)
    w.pc(x("K"), y_out)
    w.pin(output.d, min(sites, key=lambda s: (abs(s - x("O.d")), s)), y_out, reach=x("K"))


def build(name):
    c = CELLS[name]
    plan = Spread(columns(c), {})
    width = r.snap(plan.x[-1] + T.activ_edge + r.Cnt_a / 2 + r.Cnt_c)
    sites = -(-round(width / r.GRID) // round(T.site_w / r.GRID))
    if c.sites != sites:
        raise ValueError(f"{name}: drawn {sites} sites, the circuit says {c.sites}")
    cell = Cell(name, sites * T.site_w)
    cell.frame()
    plan.draw(cell)
    route(cell, plan, c)
    return cell


if __name__ == "__main__":
    import sys
    build(sys.argv[1]).write(sys.argv[2])
