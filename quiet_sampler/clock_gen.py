from .design import Cell, Mos

PORTS = ("clk", "pd", "rst", "rst_b", "trk", "trk_b", "hld", "hld_b", "vdd", "vss")
STATE_NETS = ("en1", "en2")
DELAY_STAGES = 4

L_N = 0.6
L_P = 0.5
DIODE_W = 3.58    # um, the diodes of the hold line's stages, which set g2
GAP_DIODE_W = 3.5  # um, the diodes of the gap stage, which set g1
TOP_CAP = 1.3     # um, side of the gate on a slow stage's top node
SENSE_CAP = 4.2   # um, side of the gate on hld_off that holds g3 above 0.7 ns at ff_cold
FLOP_CAPS = {"master": 2.0, "slave": 2.0, "q_b": 1.5, "q": 2.0}   # um, sides of the gates on the flip-flops' nets


def _nmos(name, d, g, s, w, fingers=1, l=L_N):
    return Mos(name, "nmos", d, g, s, "vss", w, l, fingers)


def _pmos(name, d, g, s, w, fingers=1, l=L_P, b="vdd"):
    return Mos(name, "pmos", d, g, s, b, w, l, fingers)


def _gate_cap(name, node, side, kind):
    """A square MOS gate on node, its channel on vss (nmos) or vdd (pmos)."""
    rail = "vss" if kind == "nmos" else "vdd"
    return Mos(name, kind, rail, node, rail, rail, side, side, 1)


def _inverter(name, a, out, wn=1.0, wp=2.0, fingers=1, ln=L_N, lp=L_P):
    return [_nmos(f"{name}_n", out, a, "vss", wn, fingers, l=ln),
            _pmos(f"{name}_p", out, a, "vdd", wp, fingers, l=lp)]


def _stack(name, kind, inputs, out, w):
    """Series devices from out to the rail, the first input next to out."""
    make, rail = (_nmos, "vss") if kind == "nmos" else (_pmos, "vdd")
    devices = []
    above = out
    for index, a in enumerate(inputs, 1):
        below = rail if index == len(inputs) else f"{name}_x{index}"
        devices.append(make(f"{name}_{kind[0]}{index}", above, a, below, w))
        above = below
    return devices


def _nand(name, inputs, out, wn=1.0, wp=1.0, ties=()):
    """ties names, for each node of the stack from the output down, the net that ties it to vdd while low."""
    # A stacked node left floating between two off devices is kicked past a rail by the next edge on a gate beside
    # it, so a small pmos holds it at vdd for as long as the device below it is off.
    devices = (_stack(name, "nmos", inputs, out, wn)
               + [_pmos(f"{name}_p{index}", out, a, "vdd", wp) for index, a in enumerate(inputs, 1)])
    return devices + [_pmos(f"{name}_tie{index}", f"{name}_x{index}", a, "vdd", 0.5) for index, a in enumerate(ties, 1)]


def _nor(name, inputs, out, wn=1.0, wp=4.0):
    return (_stack(name, "pmos", inputs, out, wp)
            + [_nmos(f"{name}_n{index}", out, a, "vss", wn) for index, a in enumerate(inputs, 1)])


def _pass(name, a, b, on, on_b, wn=0.5, wp=0.5):
    return [_nmos(f"{name}_n", a, on, b, wn), _pmos(f"{name}_p", a, on_b, b, wp)]


def _flip_flop(name, d, q):
    """Positive-edge master-slave D flip-flop of pass gates, cleared while pd is high."""
    master, master_b, master_fb, slave, slave_b, q_b = (
        f"{name}_{net}" for net in ("master", "master_b", "master_fb", "slave", "slave_b", "q_b"))
    nets = {"master": master, "slave": slave, "q_b": q_b, "q": q}
    # pd_b sits next to the output in both nands, so the channels under master and slave_b stay at vss when pd_b
    # falls. Because ck lags ck_b, each latch is held by neither pass gate for a moment on one clock edge, and the
    # gates on master and slave take the charge that the opening pass gate lets go. The gates on q_b and q slow the
    # edges of en1 and en2, which would otherwise kick the nets they drive past a rail.
    return [
        *_pass(f"{name}_in", d, master, "ck_b", "ck"),
        *_nand(f"{name}_master", ("pd_b", master), master_b, ties=(master,)),
        *_inverter(f"{name}_master_fb", master_b, master_fb),
        *_pass(f"{name}_master_keep", master_fb, master, "ck", "ck_b"),
        *_pass(f"{name}_out", master_b, slave, "ck", "ck_b"),
        *_inverter(f"{name}_slave", slave, slave_b, 0.5, 1.0),
        *_nand(f"{name}_q_b", ("pd_b", slave_b), q_b, ties=(slave_b,)),
        *_pass(f"{name}_slave_keep", q_b, slave, "ck_b", "ck"),
        *_inverter(f"{name}_q", q_b, q),
        *[_gate_cap(f"{name}_{net}_cap{kind[0]}", nets[net], FLOP_CAPS[net], kind)
          for net in FLOP_CAPS for kind in ("nmos", "pmos")],
    ]


def _slow_stage(name, a, out, diode_w=DIODE_W):
    """Non-inverting; a falling input reaches out late, a rising one at once."""
    ramp, top, middle = f"{name}_ramp", f"{name}_top", f"{name}_mid"
    # Two diodes, each in a well of its own, charge the ramp, and a sense inverter with a low threshold catches it.
    # The diodes lose overdrive as the ramp rises and have higher thresholds when cold, so the delay spreads less
    # over the corners than a starved inverter's. The keeper then takes the ramp to vdd, so that the sense inverter
    # draws no current. sense_p is kept strong enough to hold out at vdd while the ramp couples into it through
    # sense_n, and the gate on top takes the charge that the switch lets go as it opens, which would otherwise lift
    # top past vdd.
    return [
        _pmos(f"{name}_switch", top, a, "vdd", 0.5),
        _gate_cap(f"{name}_top_cap", top, TOP_CAP, "nmos"),
        _pmos(f"{name}_diode1", middle, middle, top, diode_w, b=top),
        _pmos(f"{name}_diode2", ramp, ramp, middle, diode_w, b=middle),
        # with pd high nothing conducts into middle, so it is tied to vdd for the operating point
        _pmos(f"{name}_mid_pd", middle, "pd_b", "vdd", 0.5),
        _nmos(f"{name}_clear", ramp, a, "vss", 0.5),
        _pmos(f"{name}_keep", ramp, out, "vdd", 0.5, l=4.0),
        _pmos(f"{name}_sense_p", out, ramp, "vdd", 1.0),
        _nmos(f"{name}_sense_n", out, ramp, "vss", 8.0),
    ]


def _pair(name, a, out, out_b, drive, drive_b, split=(1.0, 1.0, 2.0)):
    """out = not a through a pass gate and one driver, out_b = a through two inverters.

    A weak latch across the two driver inputs pulls their edges together. drive and drive_b are (nmos finger,
    pmos finger, fingers) of the output inverters, and split is the pass gate's nmos width and the first
    inverter's nmos and pmos widths.
    """
    passed, inverted = f"{name}_x", f"{name}_y"
    pass_n, split_n, split_p = split
    return [
        _nmos(f"{name}_tg_n", passed, "vdd", a, pass_n),
        _pmos(f"{name}_tg_p", passed, "vss", a, 2 * pass_n),
        *_inverter(f"{name}_split", a, inverted, split_n, split_p),
        *_inverter(f"{name}_tie1", passed, inverted, 0.5, 0.5, ln=2.0, lp=1.0),
        *_inverter(f"{name}_tie2", inverted, passed, 0.5, 0.5, ln=2.0, lp=1.0),
        *_inverter(f"{name}_drive", passed, out, *drive),
        *_inverter(f"{name}_drive_b", inverted, out_b, *drive_b),
    ]


def cell(delay_stages=DELAY_STAGES):
    if isinstance(delay_stages, bool) or not isinstance(delay_stages, int) or delay_stages < 1:
        raise ValueError(f"delay_stages must be a whole number of at least 1, not {delay_stages!r}")
    lines = ["trk", *(f"line{index}" for index in range(1, delay_stages + 1))]
    mos = [
        # BUFFERS
        # the gates on ck_b and ck hold down the overshoot of their fast edges
        *_inverter("ck_inv", "clk", "ck_b"),
        _gate_cap("ck_b_capn", "ck_b", 1.0, "nmos"),
        *_inverter("ck_buf", "ck_b", "ck"),
        _gate_cap("ck_capn", "ck", 1.5, "nmos"),
        _gate_cap("ck_capp", "ck", 1.5, "pmos"),
        *_inverter("pd_inv", "pd", "pd_b"),
        # a slow pd_b keeps the flip-flops' master_b and master_fb within the rails at power-down entry
        _gate_cap("pd_cap", "pd_b", 4.0, "pmos"),

        # PD SYNCHRONISER
        *_flip_flop("ff1", "vdd", "en1"),
        *_flip_flop("ff2", "en1", "en2"),

        # TRACK
        # ck_b sits next to vss, so run takes only part of the charge that ck_b's channel lets go as it opens, and
        # the narrow pull-ups slow run's rise. While en2 is low, run_tie holds the stacked node at vss.
        *_nand("run", ("en2", "ck_b"), "run", wp=0.5),
        _nmos("run_tie", "run_x1", "ff2_q_b", "vss", 0.5),
        # a strong hld_sense holds hld_off at vdd while the stack of track_nand rises under it
        *_inverter("hld_sense", "hld", "hld_off", 2.0, 4.0),
        _gate_cap("hld_off_cap", "hld_off", SENSE_CAP, "nmos"),
        # run sits next to vss, so its falling gate drives no charge into the stack, and as it falls its tie lifts
        # the stack with track_b. The tie on en1 holds the upper node while en1 is low.
        *_nand("track_nand", ("hld_off", "en1", "run"), "track_b", ties=("en1", "run")),
        *_inverter("track_inv", "track_b", "track"),
        *_slow_stage("gap", "track", "track_late", GAP_DIODE_W),
        # rst is also high from pd falling to the release, so that the OTA waits in unity gain while its bias starts
        *_nor("wait_nor", ("pd", "en1"), "waiting", wn=3.0),
        _gate_cap("waiting_cap", "waiting", 5.0, "nmos"),
        *_nor("rst_nor", ("waiting", "track"), "rst_in"),
        *_nor("trk_nor", ("track_late", "track"), "trk_in"),
        # the wide pmos of rst's split inverter holds rst_y at vdd while rst_in rises
        *_pair("rst", "rst_in", "rst", "rst_b", (1.6, 3.7, 2), (1.4, 3.2, 2), split=(1.5, 1.4, 4.9)),
        *_pair("trk", "trk_in", "trk", "trk_b", (1.0, 2.3, 1), (1.0, 2.3, 1)),
        # boot_switch's sequence on trk_b kicks trk_y past vdd through the driver without this gate
        _gate_cap("trk_y_cap", "trk_y", 1.5, "nmos"),

        # HOLD
        *[device for index in range(1, delay_stages + 1)
          for device in _slow_stage(f"delay{index}", lines[index - 1], lines[index])],
        *_inverter("line_inv", lines[-1], "line_b"),
        # ck_b and en2 reach hold_nand through run, so that its stack has a single node, and that node is not left
        # floating under ck_b's edges while en2 is low
        *_inverter("run_inv", "run", "run_b", 0.5, 1.0),
        _gate_cap("run_b_cap", "run_b", 1.0, "nmos"),
        *_nand("hold_nand", ("line_b", "run_b"), "hold_in"),
        *_pair("hld", "hold_in", "hld", "hld_b", (2.0, 4.6, 1), (1.0, 2.3, 1)),
    ]
    return Cell("clock_gen", PORTS, tuple(mos), ())
