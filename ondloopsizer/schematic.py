import math

from . import spiral

# KIT PASSIVES
# cap_cmim: 1.5 fF/um2 of area and 40 aF/um of edge at the typical corner.
MIM_AREA_FF_UM2 = 1.5
MIM_EDGE_FF_UM = 0.04
MIM_MIN_UM = 1.14
MIM_GRID_UM = 0.005
# rppd: sheet and end resistance fitted to the kit's r3_cmc model at 1 V, within 0.5% for l/w up to 80.
RPPD_SHEET = 260.0
RPPD_END_OHM_UM = 70.0
RPPD_WIDTH_BIAS_UM = 0.006
RPPD_MIN_L_UM = 0.5
RPPD_GRID_UM = 0.005

QUARTER = "vco_quarter"
BIAS = "vco_bias"
TOP = "vco"
PORTS = ("out0", "out90", "out180", "out270", "out160p", "out160n", "vtune", "vcc", "gnd")
QUARTER_PORTS = ("base", "s", "x", "vcb", "tb", "gate_bias", "well", "p160", "out", "gnd")
OUTPUTS = ("out0", "out90", "out180", "out270")


class SchematicError(ValueError):
    pass


def snap(value, grid):
    return round(round(value / grid) * grid, 6)


def mim_side(c_ff):
    """Side of a square cap_cmim of c_ff at the typical corner, on the drawing grid."""
    if c_ff <= 0:
        raise SchematicError(f"a capacitor of {c_ff} fF cannot be drawn")
    # area a*s^2 + edge 4*e*s = C
    a, e = MIM_AREA_FF_UM2, MIM_EDGE_FF_UM
    side = (-4 * e + math.sqrt(16 * e * e + 4 * a * c_ff)) / (2 * a)
    side = snap(side, MIM_GRID_UM)
    if side < MIM_MIN_UM:
        raise SchematicError(f"{c_ff} fF needs a cap_cmim of {side} um, under the {MIM_MIN_UM} um minimum")
    return side


def mim_ff(side):
    return MIM_AREA_FF_UM2 * side * side + 4 * MIM_EDGE_FF_UM * side


def rppd_length(ohms, width):
    """Length of an rppd of the given width for ohms at the typical corner, on the drawing grid."""
    body = ohms - RPPD_END_OHM_UM / width
    length = snap(body * (width + RPPD_WIDTH_BIAS_UM) / RPPD_SHEET, RPPD_GRID_UM)
    if length < RPPD_MIN_L_UM:
        raise SchematicError(f"{ohms:.4g} ohm needs an rppd {width} um wide and {length} um long, under {RPPD_MIN_L_UM} um")
    return length


def rppd_ohms(width, length):
    return RPPD_SHEET * length / (width + RPPD_WIDTH_BIAS_UM) + RPPD_END_OHM_UM / width


# DEVICE LINES

def npn(name, c, b, e, nx):
    return f"{name} {c} {b} {e} gnd npn13G2 Nx={nx}"


def resistor(name, a, b, part):
    return f"{name} {a} {b} gnd rppd w={part['w_um']:g}u l={part['l_um']:g}u"


def capacitor(name, a, b, part):
    return f"{name} {a} {b} cap_cmim w={part['side_um']:g}u l={part['side_um']:g}u"


def mos(name, model, d, g, s, b, part):
    return f"{name} {d} {g} {s} {b} {model} w={part['w_um']:g}u l={part['l_um']:g}u ng={part['ng']}"


def coil(name, a, b, part):
    line = f"{name} {a} {b} gnd inductor2 w={part['w_um']:g}u s={part['s_um']:g}u d={part['d_um']:g}u nr_r={part['turns']}"
    return line + (f" lead={part['lead_um']:g}u" if part.get("lead_um") else "")


# CELLS

def quarter(sizing):
    core, parts = sizing["core"], sizing["parts"]
    lines = [f".subckt {QUARTER} {' '.join(QUARTER_PORTS)}",
             coil("xcoil", "s", "base", sizing["tank_coil"]),  # the kit's deck orders the terminals by place
             npn("xcore", "coll", "base", "emit", core["core_nx"]),
             npn("xcasc", "out", "vcb", "coll", core["cascode_nx"]),
             npn("xtail", "emit", "tb", "tail_e", core["tail_nx"]),
             resistor("xrdeg", "tail_e", "gnd", parts["degeneration"]),
             capacitor("xc2", "x", "emit", parts["c2"])]  # top plate first
    if "c1" in parts:
        lines.append(capacitor("xc1", "base", "emit", parts["c1"]))
    lines += [capacitor("xcc", "base", "gate", parts["coupling"]),
              mos("xvar", "sg13_lv_nmos", "local_well", "gate", "local_well", "local_well", sizing["varactor"]),
              resistor("xrgate", "gate", "gate_bias", parts["gate_feed"]),
              resistor("xrwell", "local_well", "well", parts["well_feed"]),
              capacitor("xcwell", "local_well", "gnd", parts["well_decoupling"]),
              resistor("xrload", "out", "p160", parts["load"]),
              f".ends {QUARTER}"]
    return lines


def bias(sizing):
    parts, mirror = sizing["parts"], sizing["bias"]
    pmos = mirror["pmos"]
    tail_pmos = dict(pmos, w_um=pmos["w_um"] * mirror["tail_ratio"], ng=pmos["ng"] * mirror["tail_ratio"])
    return [f".subckt {BIAS} vcc vcb sref tb gnd",
            "* PTAT REFERENCE",
            mos("xpa", "sg13_hv_pmos", "na", "pg", "vcc", "vcc", pmos),
            mos("xpb", "sg13_hv_pmos", "pg", "pg", "vcc", "vcc", pmos),
            npn("xqa", "na", "na", "gnd", 1),
            mos("xnb", "sg13_hv_nmos", "pg", "sref", "cb", "gnd", mirror["cascode"]),
            npn("xqb", "cb", "na", "eb", mirror["ptat_nx"]),
            resistor("xrptat", "eb", "gnd", parts["ptat"]),
            resistor("xrstart", "vcc", "na", parts["start"]),
            "* TAIL MIRROR",
            mos("xpc", "sg13_hv_pmos", "tb", "pg", "vcc", "vcc", tail_pmos),
            npn("xqm", "tb", "tb", "tme", 1),
            resistor("xrm", "tme", "gnd", parts["mirror"]),
            capacitor("xctb", "tb", "gnd", parts["decoupling"]),
            "* CASCODE AND STAR REFERENCES",
            resistor("xra", "vcc", "vcb", parts["divider_top"]),
            resistor("xrb", "vcb", "sref", parts["divider_mid"]),
            resistor("xrc", "sref", "gnd", parts["divider_bottom"]),
            capacitor("xccb", "vcb", "gnd", parts["decoupling"]),
            capacitor("xcsr", "sref", "gnd", parts["decoupling"]),
            f".ends {BIAS}"]


def top(sizing):
    parts = sizing["parts"]
    pairs = {0: ("xa", "out160p"), 1: ("xb", "out160n"), 2: ("xa", "out160p"), 3: ("xb", "out160n")}
    lines = [f".subckt {TOP} {' '.join(PORTS)}"]
    for k, output in enumerate(OUTPUTS):
        x, p160 = pairs[k]
        lines.append(f"xq{k} base{k} s {x} vcb tb gate_bias well {p160} {output} gnd {QUARTER}")
    lines += [f"xbias vcc vcb sref tb gnd {BIAS}",
              "* PAIR NODES",
              resistor("xrxa", "xa", "gnd", parts["pair_feed"]),
              resistor("xrxb", "xb", "gnd", parts["pair_feed"]),
              "* STAR TERMINATION",
              resistor("xrs", "s", "sref", parts["star_feed"]),
              capacitor("xcs", "s", "gnd", parts["star"]),
              "* 160 GHZ FEEDS",
              coil("xl160a", "vcc", "out160p", sizing["feed_coil"]),
              coil("xl160b", "vcc", "out160n", sizing["feed_coil"]),
              "* VARACTOR BIAS",
              resistor("xrg1", "vcc", "gate_bias", parts["gate_top"]),
              resistor("xrg2", "gate_bias", "gnd", parts["gate_bottom"]),
              capacitor("xcg", "gate_bias", "gnd", parts["decoupling"]),
              resistor("xrw1", "vtune", "well", parts["well_top"]),
              resistor("xrw2", "well", "gnd", parts["well_bottom"]),
              capacitor("xcw", "well", "gnd", parts["decoupling"]),
              f".ends {TOP}"]
    return lines


def netlist(sizing, header):
    """The VCO cell as SPICE text. header is the generator line, without its leading '* '."""
    blocks = [[f"* {header}"], quarter(sizing), bias(sizing), top(sizing)]
    return "\n\n".join("\n".join(block) for block in blocks) + "\n"


def feed_coil(l_ph, frequency_hz, width=4.0, space=2.0):
    """One-turn square coil of l_ph, its inner diameter on the 10 nm grid."""
    sized = spiral.size_for_inductance(l_ph, width, space, 1, "square", frequency_hz)
    return {"shape": "square", "turns": 1, "w_um": width, "s_um": space, "d_um": round(round(sized.d / 0.01) * 0.01, 6)}
