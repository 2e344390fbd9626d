"""The sample-and-hold's own cells around miller_ota: boot_switch and the top cell sample_hold."""

from .design import Cap, Cell, DesignError, Instance, Mos
from .sizing import (BOTTOM_L, BOTTOM_W, DISCHARGE_FINGERS, FINGER, HOLD_FINGERS, L_BIAS, L_SWITCH, PULL_DOWN,
                     RAIL_L, RAIL_SINK_FINGERS, RESET_FINGER, SEQUENCE_STAGES, SLOW_STAGE, STAGE_CAP, TOP_W, cap_side)

N, P = L_SWITCH["nmos"], L_SWITCH["pmos"]

BOOT_PORTS = ("vin", "out", "trk", "trk_b", "ibias", "vcm", "pd", "vdd", "vss")
TOP_PORTS = ("vin", "vout", "vcm", "ibias", "clk", "pd", "vdd", "vss")

RAIL_CAP = 25.0         # um, side of the rail's bypass cap_cmim


def _mos(name, kind, d, g, s, b, w, l=None, fingers=1):
    return Mos(name, kind, d, g, s, b, w, l if l is not None else L_SWITCH[kind], fingers)


def _inverter(name, out, into, n=(1.0, N), p=(2.0, P), top="vdd"):
    return [_mos(f"{name}n", "nmos", out, into, "vss", "vss", n[0], n[1]),
            _mos(f"{name}p", "pmos", out, into, top, top, p[0], p[1])]


def _nor(name, out, first, second, n=(1.0, N), p=(4.0, P), top="vdd"):
    """first drives the PMOS beside the supply and second the one beside out."""
    middle = f"{name}m"
    return [_mos(f"{name}na", "nmos", out, first, "vss", "vss", *n),
            _mos(f"{name}nb", "nmos", out, second, "vss", "vss", *n),
            _mos(f"{name}pa", "pmos", middle, first, top, top, *p),
            _mos(f"{name}pb", "pmos", out, second, middle, top, *p)]


def _load(name, node, side=STAGE_CAP):
    """A square cap_cmim from node to vss, which takes the kick of a gate's edge through the devices on node."""
    return Cap(name, node, "vss", side, side)


def _fingers(width, finger):
    """(finger width, None for the switch length, fingers): whole fingers of the unit, or as many as the width rounds
    to, each narrowed so that the total is the width."""
    count = max(1, round(width / finger))
    return round(width / count, 4), None, count


def _size(sizes, key):
    try:
        return sizes[key]
    except KeyError:
        raise DesignError(f"the design file's sizes have no {key}") from None


def boot_switch(sizes):
    """The bootstrapped input switch.

    Cb charges from a rail about 0.2 V below vdd while the switch is off, its bottom plate held at vss by mbh. At the
    start of track mxs pulls pg to vss, and mtop shares Cb's charge with the gate while mbh still holds the bottom
    plate. SEQUENCE_STAGES slow stages later mbh lets go, and mbot, whose drive bounds the gate's rise, lifts the
    bottom plate and with it the gate to vin plus the boost. mxd keeps pg on the bottom plate while the gate is high.

    The end of track runs in two steps. mbd, its gate at the rail and its drive a few times mbot's, pulls the bottom
    plate down at a bounded slope, so that the gate follows Cb's top plate through mtop and falls by nearly vin.
    SEQUENCE_STAGES fast stages after trk falls, dis rises. A mirrored current of DISCHARGE_FINGERS units then
    discharges the gate through the protection NMOS mprot, mpu lifts pg so that mtop lets go of Cb, and mbh takes the
    bottom plate to vss. mpre holds mprot's source at the rail until dis rises, so mprot sees the boosted gate less
    the rail. Once that source is near vss, mpk holds it there until the next track.

    pd takes the rail to vcm and mprot's source to vss only while dis is high, after the gate has come down from its
    boost. The gate, both plates of Cb and pg then have defined levels, and no device with a terminal on the gate or
    on a plate of Cb sees more than vcm. Every gate that drives a device on a plate of Cb swings to the rail, not to
    vdd.
    """
    switch = _fingers(_size(sizes, "w_switch_um"), FINGER)
    side = cap_side(_size(sizes, "cb_pf") * 1e-12)
    last = f"d{SEQUENCE_STAGES}"
    mos = [
        _mos("msw", "nmos", "vin", "gate", "out", "vss", *switch),
        _mos("mbot", "nmos", "vin", "gate", "cbb", "vss", BOTTOM_W, BOTTOM_L),

        # CHARGE AND BOOST
        _mos("mchg", "pmos", "cbt", "gate", "rail", "cbt", FINGER),
        _mos("mtop", "pmos", "gate", "pg", "cbt", "cbt", TOP_W),
        _mos("mxu", "pmos", "pg", "gate", "cbt", "cbt", 1.0),
        _mos("mxd", "nmos", "pg", "gate", "cbb", "vss", 1.0, L_BIAS),
        _mos("mxs", "nmos", "pg", "start", "vss", "vss", 2.0),
        _mos("mpu", "pmos", "pg", "dis_b", "rail", "vdd", 2.0),

        # BOTTOM PLATE
        _mos("mbd", "nmos", "cbb", "bd", "vss", "vss", *PULL_DOWN),
        _mos("mbh", "nmos", "cbb", "hb", "vss", "vss", FINGER, None, HOLD_FINGERS),

        # DISCHARGE
        _mos("mprot", "nmos", "gate", "rail", "prot", "vss", FINGER),
        _mos("mpre", "pmos", "prot", "dis", "rail", "vdd", 1.0),
        _mos("msd", "nmos", "prot", "dis", "sink", "vss", 2.0),
        _mos("mpd", "nmos", "sink", "ibias", "vss", "vss", FINGER, L_BIAS, DISCHARGE_FINGERS),
        # mpd's drain is held at vss until dis rises and through power-down, or its gate would pull it below vss
        # as ibias stops
        _mos("msk", "nmos", "sink", "dis_b", "vss", "vss", 1.0),
        _mos("msp", "nmos", "sink", "pd", "vss", "vss", 2.0),
        # once the discharge has taken mprot's source near vss, mpk holds it there until dis falls, so that the gate
        # rests at vss through the edges of cs_bot and ibias
        _mos("mpk", "nmos", "prot", "low", "mpkm", "vss", FINGER),
        _mos("mpkd", "nmos", "mpkm", "dis", "vss", "vss", FINGER),

        # RAIL
        _mos("mrail", "pmos", "rail", "pd", "vdd", "vdd", FINGER, RAIL_L),
        _mos("mrs", "nmos", "rail", "ibias", "vss", "vss", FINGER, L_BIAS, RAIL_SINK_FINGERS),

        # POWER-DOWN: with dis high, the rail at vcm and mprot's source at vss (through msd and msp) hold the gate at
        # vss and Cb at vcm
        _mos("mrt", "nmos", "rail", "pd", "mrtm", "vss", 1.0),
        _mos("mrtd", "nmos", "mrtm", "dis", "vcm", "vss", 1.0),
    ]

    caps = [Cap("cb", "cbt", "cbb", side, side), Cap("crail", "rail", "vss", RAIL_CAP, RAIL_CAP)]

    # SEQUENCE: last rises SEQUENCE_STAGES slow stages after trk and falls as many fast ones after it, so dis rises
    # that late into hold and falls with trk
    if SEQUENCE_STAGES % 2 == 0:
        raise DesignError(f"boot_switch: the sequence starts from trk_b, so it needs an odd count of stages, not "
                          f"{SEQUENCE_STAGES}")
    previous = "trk_b"
    for index in range(1, SEQUENCE_STAGES + 1):
        net = f"d{index}"
        # the odd stages rise and the even ones fall on the slow edge
        n, p = ((1.0, N), SLOW_STAGE) if index % 2 else (SLOW_STAGE, (2.0, P))
        mos += _inverter(f"ms{index}", net, previous, n=n, p=p)
        caps.append(_load(f"c{index}", net))
        previous = net
    # trk sits beside vdd, so that its edge kicks the stack's middle and not last
    mos += _nor("mnd", "dis", "trk", last, n=(1.0, 1.0))
    caps.append(_load("cdis", "dis", 4.0))

    # RAIL-LEVEL GATES
    mos += _inverter("mbdi", "bd", "trk", top="rail")
    mos += _inverter("mhi", "hb", last, p=(2.0, N), top="rail")
    # dis_b falls fast, so that mpu lifts pg as the discharge starts, and rises slowly, so that mpu's channel does not
    # kick pg above the rail at the start of track
    mos += _inverter("mdi", "dis_b", "dis", n=(2.0, N), p=(1.0, 1.0), top="rail")
    caps.append(_load("cdisb", "dis_b"))
    mos += _inverter("mli", "low", "prot", n=(2.0, N), p=(1.0, 1.0), top="rail")
    caps.append(_load("clow", "low"))
    # a weak pull-up, so that mpu is off before start rises
    mos += _nor("mst", "start", last, "dis", p=(1.0, 1.0), top="rail")
    caps.append(_load("cstart", "start"))

    return Cell("boot_switch", BOOT_PORTS, tuple(mos), tuple(caps))


def sample_hold(sizes):
    """The top cell: miller_ota, boot_switch, clock_gen, Cs, the reset switch with its dummy, the flip gate and the
    power-down ties of vout, vg and cs_bot to vcm."""
    reset = _fingers(_size(sizes, "w_reset_um"), RESET_FINGER)
    dummy = _fingers(_size(sizes, "w_dummy_um"), RESET_FINGER)
    side = cap_side(_size(sizes, "cs_pf") * 1e-12)
    flip_n = _fingers(_size(sizes, "w_flip_n_um"), FINGER)
    flip_p = _fingers(_size(sizes, "w_flip_p_um"), FINGER)
    mos = [
        _mos("mreset", "nmos", "vout", "rst", "vg", "vss", *reset),
        _mos("mdummy", "nmos", "vg", "rst_b", "vg", "vss", *dummy),
        _mos("mflipn", "nmos", "cs_bot", "hld", "vout", "vss", *flip_n),
        _mos("mflipp", "pmos", "cs_bot", "hld_b", "vout", "vdd", *flip_p),

        # POWER-DOWN TIES
        _mos("mtout", "nmos", "vout", "pd", "vcm", "vss", 1.0),
        _mos("mtvg", "nmos", "vg", "pd", "vcm", "vss", 1.0),
        _mos("mtbot", "nmos", "cs_bot", "pd", "vcm", "vss", 1.0),
    ]
    caps = [Cap("cs", "vg", "cs_bot", side, side)]
    instances = [
        Instance("xota", "miller_ota", ("vcm", "vg", "vout", "ibias", "pd", "vdd", "vss")),
        Instance("xboot", "boot_switch", ("vin", "cs_bot", "trk", "trk_b", "ibias", "vcm", "pd", "vdd", "vss")),
        Instance("xclocks", "clock_gen", ("clk", "pd", "rst", "rst_b", "trk", "trk_b", "hld", "hld_b", "vdd", "vss")),
    ]
    return Cell("sample_hold", TOP_PORTS, tuple(mos), tuple(caps), tuple(instances))


def cells(sizes):
    from . import clock_gen
    return {"boot_switch": boot_switch(sizes), "clock_gen": clock_gen.cell(), "sample_hold": sample_hold(sizes)}
