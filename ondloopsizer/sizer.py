import argparse
import json
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from scipy import optimize

from . import corners as cornerlib
from . import flow, hbt, kit, ngspice, schematic, spiral, studies, varactor, waveform, wiring

GENERATOR = "python -m ondloopsizer.sizer"
INDUCTOR_MODEL = Path("models/inductor2.spice")

TAIL_SATURATION_V = 0.3      # least Vce of the tail HBT at 125 C
STARTUP_RATIO = 2.0
STARTUP_CORNER = "slow_hot"
HEADROOM_CORNERS = ("slow_hot", "fast_cold")
CALIBRATION_STEPS = 12
CALIBRATION_TOLERANCE = 2e-3
BAND_STEPS = 6
REFERENCE_VARACTOR_UM = 10.0
MAX_VARACTOR_UM = 400.0
BAND_TOLERANCE = 3e-3
BAND_CORNERS = ("tt", "slow_hot", "fast_cold")
TRANSIENT_PERIODS = 30

SECTIONS = {
    "core": ("branch_ma", "peak_ft_fraction", "c2_over_c1", "cascode_base_drop_v", "star_drop_v", "load_drop_v",
             "degeneration_v", "pair_feed_ohm"),
    "varactor": ("length_um", "finger_um", "window_v", "gate_feed_ohm", "well_feed_ohm", "divider_ohm"),
    "band": ("margin_pct",),
    "star": ("feed_ohm", "resonance_ratio"),
    "feed_coil": ("width_um", "space_um"),
    "bias": ("reference_ua", "ptat_nx", "pmos_w_um", "pmos_l_um", "pmos_ng", "tail_ratio", "divider_ma", "start_ohm",
             "cascode_w_um", "cascode_l_um", "cascode_ng", "decoupling_ff"),
}


class SizingError(RuntimeError):
    pass


# DESIGN

def read_design(path):
    design = flow.read_design(path)
    for section, keys in SECTIONS.items():
        if section not in design:
            raise flow.DesignError(f"{path} has no [{section}]")
        missing = [key for key in keys if key not in design[section]]
        if missing:
            raise flow.DesignError(f"{path} [{section}] lacks {', '.join(missing)}")
    for key in ("vtune_min_v", "vtune_max_v"):
        if key not in design["vco"]:
            raise flow.DesignError(f"{path} [vco] lacks {key}")
    low, high = design["varactor"]["window_v"]
    if not high - low > 0.1:
        raise flow.DesignError(f"{path}: the varactor window {low} to {high} V is empty or too narrow")
    if not 0 < design["core"]["peak_ft_fraction"] < 1:
        raise flow.DesignError(f"{path}: peak_ft_fraction must lie between 0 and 1")
    return design


# HBT SIZES

def density_band(points, fraction):
    """Per-emitter collector currents in mA where fT stays at or above fraction of its peak, capped at the model's limit."""
    currents = np.asarray(points["ic_ma"], float)
    ft = np.asarray(points["ft_ghz"], float)
    _, _, peak = hbt.peak(currents, ft)
    inside = np.nonzero(ft >= fraction * peak)[0]
    if len(inside) == 0 or inside[0] == 0 or inside[-1] == len(ft) - 1:
        raise SizingError(f"the sweep does not bracket {fraction:.0%} of the peak fT")
    edges = []
    for k, step in ((inside[0], -1), (inside[-1], 1)):
        a, b = k + step, k
        x = np.log(currents[[a, b]])
        edges.append(math.exp(np.interp(fraction * peak, ft[[a, b]] if ft[a] < ft[b] else ft[[b, a]],
                                         x if ft[a] < ft[b] else x[::-1])))
    return edges[0], min(edges[1], hbt.MODEL_LIMIT_MA), peak


def emitters(current_ma, band, even=False):
    """The largest Nx, even where asked, whose per-emitter current stays inside the band."""
    low, high = band
    step = 2 if even else 1
    for nx in range(hbt.NX_RANGE[1] - hbt.NX_RANGE[1] % step, 0, -step):
        if low <= current_ma / nx <= high:
            return nx
    raise SizingError(f"no {'even ' if even else ''}Nx keeps {current_ma} mA inside {low:.2f} to {high:.2f} mA per emitter")


# PARTS

def resistor(ohms, width):
    return {"ohms": round(ohms, 3), "w_um": width, "l_um": schematic.rppd_length(ohms, width)}


def capacitor(c_ff):
    side = schematic.mim_side(c_ff)
    return {"ff": round(schematic.mim_ff(side), 3), "side_um": side}


def varactor_device(width_um, design):
    finger = design["varactor"]["finger_um"]
    ng = max(1, round(width_um / finger))
    return {"w_um": round(ng * finger, 6), "l_um": design["varactor"]["length_um"], "ng": ng}


def tuning_map(design):
    """Gate bias and well divider ratio that map vtune onto the varactor window."""
    vco, (low, high) = design["vco"], design["varactor"]["window_v"]
    span = vco["vtune_max_v"] - vco["vtune_min_v"]
    well_ratio = (high - low) / span
    gate_v = high + well_ratio * vco["vtune_min_v"]
    if not 0 < gate_v < vco["vcc_v"] or not 0 < well_ratio < 1:
        raise SizingError(f"the window {low} to {high} V needs a gate bias of {gate_v:.3f} V and a well ratio of {well_ratio:.3f}")
    return gate_v, well_ratio


def assemble(design, sizing):
    """Every part of the cell from the values chosen so far."""
    core, var, bias, star = design["core"], design["varactor"], design["bias"], design["star"]
    values = sizing["values"]
    gate_v, well_ratio = tuning_map(design)
    gate_ratio = gate_v / design["vco"]["vcc_v"]
    total = var["divider_ohm"]
    branch_a = core["branch_ma"] * 1e-3
    sizing["parts"] = {
        "degeneration": resistor(core["degeneration_v"] / branch_a, 20.0),
        "c2": capacitor(values["c2_ff"]),
        "coupling": capacitor(values["coupling_ff"]),
        "gate_feed": resistor(var["gate_feed_ohm"], 0.5),
        "well_feed": resistor(var["well_feed_ohm"], 0.5),
        "well_decoupling": capacitor(bias["decoupling_ff"]),
        "load": resistor(core["load_drop_v"] / branch_a, 14.0),
        "ptat": resistor(values["ptat_ohm"], 4.0),
        "start": resistor(bias["start_ohm"], 0.5),
        "mirror": resistor(values["mirror_ohm"], 4.0),
        "decoupling": capacitor(bias["decoupling_ff"]),
        "divider_top": resistor(values["divider_top_ohm"], 4.0),
        "divider_mid": resistor(values["divider_mid_ohm"], 4.0),
        "divider_bottom": resistor(values["divider_bottom_ohm"], 4.0),
        "pair_feed": resistor(core["pair_feed_ohm"], 0.5),
        "star_feed": resistor(star["feed_ohm"], 1.0),
        "star": capacitor(values["star_ff"]),
        "gate_top": resistor(total * (1 - gate_ratio), 0.5),
        "gate_bottom": resistor(total * gate_ratio, 0.5),
        "well_top": resistor(total * (1 - well_ratio), 0.5),
        "well_bottom": resistor(total * well_ratio, 0.5),
    }
    sizing["varactor"] = varactor_device(values["varactor_w_um"], design)
    sizing["bias"] = {"pmos": {"w_um": bias["pmos_w_um"], "l_um": bias["pmos_l_um"], "ng": bias["pmos_ng"]},
                      "cascode": {"w_um": bias["cascode_w_um"], "l_um": bias["cascode_l_um"], "ng": bias["cascode_ng"]},
                      "tail_ratio": bias["tail_ratio"], "ptat_nx": bias["ptat_nx"]}
    return sizing


# SIMULATION

class Bench:
    """The sizer's own ngspice runs of the cell, each in a folder of its own."""

    def __init__(self, work, corners, wiring_budget=None):
        self.work = Path(work)
        self.corners = corners
        self.wiring = wiring_budget or {}
        self.count = 0
        self.model = INDUCTOR_MODEL.resolve()
        if not self.model.is_file():
            raise SizingError(f"{INDUCTOR_MODEL} is missing")

    def run(self, name, cell_text, corner, body, vtune):
        self.count += 1
        folder = self.work / f"{self.count:03d}_{name}_{corner}"
        folder.mkdir(parents=True, exist_ok=True)
        # The drawn quarter's wiring is added to every bench of the sizer, so that the band is the extracted one's.
        if self.wiring:
            cell_text = wiring.add(cell_text, self.wiring)
        (folder / "vco.spice").write_text(cell_text)
        deck = (f"* {name} at {corner}\n{self.corners[corner].header()}.include {self.model}\n.include vco.spice\n"
                f"vvcc vcc 0 {{vdd}}\nvvt vtune 0 {vtune:g}\n"
                "xdut out0 out90 out180 out270 out160p out160n vtune vcc 0 vco\n"
                + "".join(f"cblock{k} out{k} load{k} 10p\nrload{k} load{k} 0 50\n" for k in (0, 90, 180, 270))
                + "cblock160p out160p load160p 10p\ncblock160n out160n load160n 10p\nrload160 load160p load160n 100\n"
                + "rleak160p load160p 0 100k\nrleak160n load160n 0 100k\n"
                + body + "\n.end\n")
        return ngspice.run(deck, folder, name=name), folder


def operating_point(bench, sizing, corner, vtune=1.65):
    probes = {"iref": "@q.xdut.xbias.xqa.qnpn13g2[ic]", "itail": "@q.xdut.xq0.xtail.qnpn13g2[ic]",
              "icore": "@q.xdut.xq0.xcore.qnpn13g2[ic]", "ibcore": "@q.xdut.xq0.xcore.qnpn13g2[ib]",
              "ibcasc": "@q.xdut.xq0.xcasc.qnpn13g2[ib]", "cbe": "@q.xdut.xq0.xcore.qnpn13g2[cbe]",
              "icc": "-i(vvcc)", "vcb": "v(xdut.vcb)", "vs": "v(xdut.s)", "vsref": "v(xdut.sref)",
              "vbase": "v(xdut.base0)", "vemit": "v(xdut.xq0.emit)", "vcoll": "v(xdut.xq0.coll)",
              "vtaile": "v(xdut.xq0.tail_e)", "vout": "v(out0)", "vp160": "v(out160p)",
              "vgate": "v(xdut.xq0.gate)", "vwell": "v(xdut.xq0.local_well)",
              "ptat_vce": "v(xdut.xbias.cb) - v(xdut.xbias.eb)", "mirror_vce": "v(xdut.tb) - v(xdut.xbias.tme)"}
    lines = "\n".join(f'let op_{name} = {vector}\necho "op_{name} = $&op_{name}"' for name, vector in probes.items())
    log, _ = bench.run("op", schematic.netlist(sizing, "sizer bench"), corner, f".control\nop\n{lines}\n.endc", vtune)
    found = {name[3:]: value for name, value in ngspice.figures(log).items() if name.startswith("op_")}
    if "cbe" in found:
        found["cbe"] *= 1e15  # fF, so that the record keeps it
    missing = set(probes) - set(found)
    if missing:
        raise SizingError(f"the operating point at {corner} lacks {', '.join(sorted(missing))}")
    return found


def calibrate(bench, design, sizing):
    """Reference, tail mirror and divider from operating points at tt."""
    core, bias = design["core"], design["bias"]
    vcc = design["vco"]["vcc_v"]
    values = sizing["values"]
    branch = core["branch_ma"] * 1e-3
    divider = bias["divider_ma"] * 1e-3
    vcb_target = vcc - core["cascode_base_drop_v"]
    vs_target = vcc - core["star_drop_v"]
    for _ in range(CALIBRATION_STEPS):
        op = operating_point(bench, assemble(design, sizing), "tt")
        errors = [op["iref"] / (bias["reference_ua"] * 1e-6) - 1, op["itail"] / branch - 1,
                  (op["vcb"] - vcb_target) / vcc, (op["vs"] - vs_target) / vcc]
        if max(abs(error) for error in errors) < CALIBRATION_TOLERANCE:
            return op
        values["ptat_ohm"] *= op["iref"] / (bias["reference_ua"] * 1e-6)
        values["mirror_ohm"] *= math.sqrt(branch / op["itail"])
        base_core, base_cascode = 4 * op["ibcore"], 4 * op["ibcasc"]
        vsref = vs_target + design["star"]["feed_ohm"] * base_core
        values["divider_bottom_ohm"] = vsref / divider
        values["divider_mid_ohm"] = (vcb_target - vsref) / (divider + base_core)
        values["divider_top_ohm"] = (vcc - vcb_target) / (divider + base_core + base_cascode)
    raise SizingError(f"the bias did not settle in {CALIBRATION_STEPS} operating points: {op}")


def open_coils(text):
    """The cell with the coils of quarters 0 and 2 replaced by a DC feed, for one-port runs into their bases."""
    quarter = re.search(rf"^\.subckt {schematic.QUARTER} .*?^\.ends {schematic.QUARTER}$", text, re.S | re.M).group(0)
    opened = quarter.replace(schematic.QUARTER, "vco_quarter_open")
    opened, count = re.subn(r"^xcoil (\S+) (\S+) gnd inductor2 .*$", r"lfeed \1 \2 1u", opened, flags=re.M)
    if count != 1:
        raise SizingError(f"{schematic.QUARTER} holds {count} xcoil inductor2 lines, one is needed")
    text = text.replace(quarter, quarter + "\n\n" + opened)
    for k in (0, 2):
        text = re.sub(rf"^(xq{k} .*) {schematic.QUARTER}$", rf"\1 vco_quarter_open", text, flags=re.M)
    return text


def one_port(bench, sizing, corner, vtune, start_hz, stop_hz, points):
    """Impedance into the base of quarter 0, half the differential drive of bases 0 and 2, coils opened there."""
    coil = sizing["tank_coil"]
    body = (f"ipos 0 xdut.base0 dc 0 ac 1\nineg 0 xdut.base2 dc 0 ac 1 180\n"
            f"vcoil coil 0 dc 0 ac 1\nxcoil coil 0 0 inductor2 w={coil['w_um']:g}u s={coil['s_um']:g}u d={coil['d_um']:g}u nr_r=1 "
            f"lead={coil['lead_um']:g}u\n"
            f".control\nop\nac lin {points} {start_hz:.6e} {stop_hz:.6e}\n"
            "let zcore = (v(xdut.base0) - v(xdut.base2)) / 2\nlet zcoil = 1 / (-i(vcoil))\n"
            "let rcore = real(zcore)\nlet xcore = imag(zcore)\nlet rcoil = real(zcoil)\nlet xcoil = imag(zcoil)\n"
            "wrdata oneport.txt rcore xcore rcoil xcoil\n.endc")
    _, folder = bench.run("oneport", open_coils(schematic.netlist(sizing, "sizer bench")), corner, body, vtune)
    table = ngspice.read_table(folder / "oneport.txt", ["rcore", "xcore", "rcoil", "xcoil"])
    frequency = np.array([row[0] for row in table["rcore"]])
    return frequency, {name: np.array([row[1] for row in rows]) for name, rows in table.items()}


# BAND

def spec_limits(path=cornerlib.LIMITS):
    """The band limits in GHz and the breakdown limit in V, from the specification's rows."""
    rows = cornerlib.limits(path)
    try:
        return {"f_min": rows["f_min"][0], "f_max": rows["f_max"][1], "target_low": rows["target_low"][1],
                "target_high": rows["target_high"][0], "breakdown": rows["breakdown"][1]}
    except KeyError as missing:
        raise SizingError(f"{path} has no row {missing}") from None


def band_targets(spread, margin, limits=None):
    """Tuning-end targets at tt from the corner spread of each end, keeping margin from every limit."""
    limits = limits or spec_limits()
    others = list(spread)
    low_end = min([limits["target_low"]] + [limits["target_low"] / (1 + spread[c]["low"]) for c in others])
    low_floor = max([limits["f_min"]] + [limits["f_min"] / (1 + spread[c]["low"]) for c in others])
    high_floor = max([limits["target_high"]] + [limits["target_high"] / (1 + spread[c]["high"]) for c in others])
    high_ceiling = min([limits["f_max"]] + [limits["f_max"] / (1 + spread[c]["high"]) for c in others])
    low = low_end * (1 - margin)
    high_lowest, high_highest = high_floor * (1 + margin), high_ceiling * (1 - margin)
    if low < low_floor * (1 + margin) or high_lowest > high_highest:
        spread_text = ", ".join(f"{c} {100 * v['low']:+.2f}% / {100 * v['high']:+.2f}%" for c, v in spread.items())
        raise SizingError(f"the corner spread ({spread_text} at the low and high ends) leaves no band: low end "
                          f"{low_floor:.2f} to {low_end:.2f} GHz, high end {high_floor:.2f} to {high_ceiling:.2f} GHz at tt, "
                          f"margin {margin:.1%}")
    return low * 1e9, (high_lowest + high_highest) / 2 * 1e9


SWING_NODES = {"emit": "v(xdut.xq0.emit)", "coll": "v(xdut.xq0.coll)", "tail": "v(xdut.xq0.tail_e)",
               "out": "v(out0)", "base": "v(xdut.base0)", "load": "v(load0)"}


def transient(bench, sizing, corner, vtune, kicks, setting):
    """f0 and the peak voltages of quarter 0 in the osc bench's transient of the cell, over its last periods."""
    saved = " ".join(SWING_NODES.values())
    body = "\n".join([*kicks, *setting.lines(), ".control", "run", f"write osc.raw {saved}", ".endc"])
    _, folder = bench.run("tran", schematic.netlist(sizing, "sizer bench"), corner, body, vtune)
    try:
        time, vectors = waveform.read(folder / "osc.raw", list(SWING_NODES.values()))
        bounds = waveform.period_bounds(time, vectors[SWING_NODES["load"]], periods=TRANSIENT_PERIODS)
    except waveform.MeasureError as error:
        raise SizingError(f"the transient at {corner}, vtune {vtune} V: {error}") from None
    inside = (time >= bounds[0]) & (time <= bounds[-1])
    v = {name: vectors[vector][inside] for name, vector in SWING_NODES.items()}
    return {"frequency": TRANSIENT_PERIODS / (bounds[-1] - bounds[0]),
            "tail_vce_peak_v": float(np.max(v["emit"] - v["tail"])), "tail_vce_least_v": float(np.min(v["emit"] - v["tail"])),
            "core_vce_peak_v": float(np.max(v["coll"] - v["emit"])), "cascode_vce_peak_v": float(np.max(v["out"] - v["coll"])),
            "vbc_peak_v": float(np.max(v["base"] - v["coll"]))}


def band_frequencies(bench, sizing, ends):
    """Transients at both tuning ends and mid tuning at every corner. The band uses the ends; the headroom uses all."""
    jobs = [(corner, end, vtune) for corner in BAND_CORNERS for end, vtune in ends.items()]
    # The osc bench's own kick and transient setting, so that the sizer sees the state that the bench measures
    try:
        osc = studies.read_bench()
    except studies.StudyError as error:
        raise SizingError(str(error)) from None
    kicks = studies.kick_lines(osc)
    workers = max(1, min(len(jobs), ngspice.processors()))
    with ThreadPoolExecutor(workers) as pool:
        found = list(pool.map(lambda job: transient(bench, sizing, job[0], job[2], kicks, osc.setting), jobs))
    result = {corner: {} for corner in BAND_CORNERS}
    for (corner, end, _), run in zip(jobs, found):
        result[corner][end] = run
    return result


def branch_capacitance(width_um, coupling_ff, per_um_ff):
    varactor_ff = width_um * per_um_ff
    return coupling_ff * varactor_ff / (coupling_ff + varactor_ff)


def solve_varactor(fixed_ff, wanted_ff, per_um_ff):
    """Width and coupling capacitor whose branch adds wanted - fixed at both tuning ends."""
    need = {end: wanted_ff[end] - fixed_ff[end] for end in ("low", "high")}
    if need["high"] <= 0 or need["low"] <= need["high"]:
        raise SizingError(f"the band needs a varactor branch of {need['high']:.1f} to {need['low']:.1f} fF")

    def mismatch(log_width):
        width = math.exp(log_width)
        # coupling that gives the high end exactly, then the error at the low end
        cv = width * per_um_ff["high"]
        if cv <= need["high"]:
            return -1.0
        coupling = need["high"] * cv / (cv - need["high"])
        return branch_capacitance(width, coupling, per_um_ff["low"]) / need["low"] - 1

    # Just above the narrowest width the coupling capacitor is huge and the low end has the varactor's whole
    # ratio; at the widest the coupling capacitor alone sets both ends. The root lies between.
    low = math.log(need["high"] / per_um_ff["high"] * 1.0001)
    high = math.log(MAX_VARACTOR_UM)
    if low >= high or mismatch(low) * mismatch(high) > 0:
        raise SizingError(f"no varactor up to {MAX_VARACTOR_UM:g} um gives a branch of {need['high']:.1f} to {need['low']:.1f} fF")
    log_width = optimize.brentq(mismatch, low, high, xtol=1e-9)
    width = math.exp(log_width)
    cv = width * per_um_ff["high"]
    return width, need["high"] * cv / (cv - need["high"])


def place_band(bench, design, sizing, per_um_ff):
    """Varactor width and coupling capacitor that put both tuning ends on their targets at tt, from transients."""
    vco = design["vco"]
    ends = {"low": vco["vtune_min_v"], "high": vco["vtune_max_v"]}
    tunings = dict(ends, mid=round((vco["vtune_min_v"] + vco["vtune_max_v"]) / 2, 3))
    values = sizing["values"]
    margin = design["band"]["margin_pct"] / 100
    inductance = sizing["tank_coil"]["leff_ph"] * 1e-12
    history = []
    for _ in range(BAND_STEPS):
        runs = band_frequencies(bench, sizing, tunings)
        frequencies = {corner: {end: found[end]["frequency"] for end in ends} for corner, found in runs.items()}
        spread = {corner: {end: frequencies[corner][end] / frequencies["tt"][end] - 1 for end in ends}
                  for corner in BAND_CORNERS if corner != "tt"}
        low, high = band_targets(spread, margin)
        got = frequencies["tt"]
        history.append({"varactor_w_um": values["varactor_w_um"], "coupling_ff": values["coupling_ff"],
                        "tt_low_ghz": round(got["low"] / 1e9, 3), "tt_high_ghz": round(got["high"] / 1e9, 3),
                        "target_low_ghz": round(low / 1e9, 3), "target_high_ghz": round(high / 1e9, 3)})
        if abs(got["low"] / low - 1) < BAND_TOLERANCE and abs(got["high"] / high - 1) < BAND_TOLERANCE:
            sizing["swing"] = {corner: {end: {name: round(value, 4) for name, value in run.items() if name != "frequency"}
                                            for end, run in found.items()} for corner, found in runs.items()}
            return {"frequencies_ghz": {c: {e: round(f / 1e9, 3) for e, f in fs.items()} for c, fs in frequencies.items()},
                    "spread_pct": {c: {e: round(100 * v, 3) for e, v in vs.items()} for c, vs in spread.items()},
                    "target_ghz": {"low": round(low / 1e9, 3), "high": round(high / 1e9, 3)}, "steps": history}
        # The tank holds 1 / (w^2 L) at each end; what the varactor branch does not give is taken as fixed.
        total = {end: 1e15 / ((2 * math.pi * got[end]) ** 2 * inductance) for end in ends}
        fixed = {end: total[end] - branch_capacitance(values["varactor_w_um"], values["coupling_ff"], per_um_ff[end])
                 for end in ends}
        wanted = {"low": 1e15 / ((2 * math.pi * low) ** 2 * inductance), "high": 1e15 / ((2 * math.pi * high) ** 2 * inductance)}
        width, coupling = solve_varactor(fixed, wanted, per_um_ff)
        values["varactor_w_um"] = round(width, 3)
        values["coupling_ff"] = round(coupling, 3)
        assemble(design, sizing)
    raise SizingError(f"the band did not reach its targets in {BAND_STEPS} steps: {history[-1]}")


# STAR TERMINATION AND FEED COILS

def star_impedance(bench, sizing, corner, vtune, frequencies):
    """Impedance into the star centre with its termination in place, and the in-phase impedance at the bases."""
    lines = []
    for k, f in enumerate(frequencies):
        lines += [f"ac lin 1 {f:.6e} {f:.6e}", f"let star_re_{k} = real(v(xdut.s))", f"let star_im_{k} = imag(v(xdut.s))",
                  f'echo "star_re_{k} = $&star_re_{k}"', f'echo "star_im_{k} = $&star_im_{k}"']
    body = "istar 0 xdut.s dc 0 ac 1\n.control\nop\n" + "\n".join(lines) + "\n.endc"
    log, _ = bench.run("star", schematic.netlist(sizing, "sizer bench"), corner, body, vtune)
    found = ngspice.figures(log)
    try:
        return [complex(found[f"star_re_{k}"], found[f"star_im_{k}"]) for k in range(len(frequencies))]
    except KeyError as missing:
        raise SizingError(f"the star run at {corner} lacks {missing}") from None


def star_capacitor(design, sizing, harmonic_hz):
    """S capacitor that puts the in-phase common-mode resonance at resonance_ratio of the second harmonic.

    In the in-phase state the two coils of a pair (L/2) and half the S capacitor form a series branch from the
    bases, shunted by the common-mode capacitance of the pair's bases (2 Cb). Its parallel resonance sits at
    w^2 = (2 / L) (2 / Cs + 1 / (2 Cb)). Near it the in-phase mode sees a high, lossy impedance at its second
    harmonic, while the quadrature state leaves S at rest."""
    inductance = sizing["tank_coil"]["leff_ph"] * 1e-12
    base = sizing["values"]["base_cm_ff"] * 1e-15
    omega = 2 * math.pi * design["star"]["resonance_ratio"] * harmonic_hz
    inverse = omega ** 2 * inductance / 2 - 1 / (2 * base)
    if inverse <= 0:
        raise SizingError(f"no S capacitor brings the in-phase resonance down to {omega / 2 / math.pi / 1e9:.1f} GHz")
    return 2 / inverse * 1e15


def open_feeds(text):
    """The cell with its 160 GHz feed coils replaced by a DC feed, to see the capacitance of their nodes."""
    return re.sub(r"^xl160(\w) vcc (\w+) gnd inductor2 .*$", r"lfeed160\1 vcc \2 1u", text, flags=re.M)


def node_capacitance(bench, sizing, node, frequency, vtune=1.65):
    """Capacitance from a node of the cell to ground at one frequency, feed coils opened."""
    body = (f"inode 0 {node} dc 0 ac 1\n.control\nop\nac lin 1 {frequency:.6e} {frequency:.6e}\n"
            f'let y = 1 / v({node})\nlet node_c = imag(y)\necho "node_c = $&node_c"\n.endc')
    log, _ = bench.run("node", open_feeds(schematic.netlist(sizing, "sizer bench")), "tt", body, vtune)
    found = ngspice.figures(log)
    if "node_c" not in found:
        raise SizingError(f"the node run of {node} printed nothing")
    return found["node_c"] / (2 * math.pi * frequency) * 1e15


def base_common_mode(bench, sizing, frequency, vtune):
    """Capacitance of one base to ground when both bases of pair A move together, coils opened."""
    body = (f"ifirst 0 xdut.base0 dc 0 ac 1\nisecond 0 xdut.base2 dc 0 ac 1\n.control\nop\n"
            f"ac lin 1 {frequency:.6e} {frequency:.6e}\nlet y = 1 / v(xdut.base0)\nlet node_c = imag(y)\necho \"node_c = $&node_c\"\n.endc")
    log, _ = bench.run("base_cm", open_coils(schematic.netlist(sizing, "sizer bench")), "tt", body, vtune)
    found = ngspice.figures(log)
    if "node_c" not in found:
        raise SizingError("the common-mode run of the bases printed nothing")
    return found["node_c"] / (2 * math.pi * frequency) * 1e15


# CHECKS

def startup(bench, sizing, frequency_hz):
    """Negative resistance into the core base against the coil's loss, at slow_hot, at both tuning ends."""
    rows = []
    for vtune in sizing["tuning_ends_v"]:
        f, z = one_port(bench, sizing, STARTUP_CORNER, vtune, frequency_hz, frequency_hz, 1)
        rows.append({"vtune_v": vtune, "r_core_ohm": float(z["rcore"][0]), "r_coil_ohm": float(z["rcoil"][0]),
                     "ratio": float(-z["rcore"][0] / z["rcoil"][0])})
    return rows


def check_startup(rows):
    worst = min(rows, key=lambda row: row["ratio"])
    if not worst["ratio"] >= STARTUP_RATIO:
        raise SizingError(f"start-up ratio {worst['ratio']:.2f} at {STARTUP_CORNER}, vtune {worst['vtune_v']} V, "
                          f"is under {STARTUP_RATIO}: the core gives {worst['r_core_ohm']:.2f} ohm against "
                          f"{worst['r_coil_ohm']:.2f} ohm of coil loss")
    return worst


def headroom(op, sizing, corner):
    """Resting voltage of every element of one branch, and its extremes under the swing of the corner's transients."""
    swings = sizing["swing"][corner].values()
    return {"corner": corner, "vcc_v": op["vcc"],
            "tail_vce_v": op["vemit"] - op["vtaile"], "degeneration_v": op["vtaile"],
            "core_vce_v": op["vcoll"] - op["vemit"], "cascode_vce_v": op["vout"] - op["vcoll"],
            "load_drop_v": op["vp160"] - op["vout"],
            "tail_vce_least_v": min(s["tail_vce_least_v"] for s in swings),
            "tail_vce_peak_v": max(s["tail_vce_peak_v"] for s in swings),
            "core_vce_peak_v": max(s["core_vce_peak_v"] for s in swings),
            "cascode_vce_peak_v": max(s["cascode_vce_peak_v"] for s in swings),
            "vbc_peak_v": max(s["vbc_peak_v"] for s in swings),
            "bias_vce_v": max(op["ptat_vce"], op["mirror_vce"])}


def check_headroom(rows, breakdown_v=None):
    breakdown_v = breakdown_v or spec_limits()["breakdown"]
    faults = []
    for row in rows:
        for name in ("tail_vce_peak_v", "core_vce_peak_v", "cascode_vce_peak_v", "bias_vce_v"):
            if not row[name] < breakdown_v:
                faults.append(f"{name[:-2]} {row[name]:.3f} V at {row['corner']} reaches the {breakdown_v} V breakdown row")
        if not row["tail_vce_least_v"] > TAIL_SATURATION_V:
            faults.append(f"the tail falls to {row['tail_vce_least_v']:.3f} V at {row['corner']}, under {TAIL_SATURATION_V} V")
    if faults:
        raise SizingError("headroom: " + "; ".join(faults))


# FLOW

def first_values(design, c1_ff):
    """Starting point of the bias calibration and the band iteration."""
    return {"ptat_ohm": 294.0, "mirror_ohm": 400.0, "divider_top_ohm": 170.0, "divider_mid_ohm": 410.0,
            "divider_bottom_ohm": 720.0, "c1_ff": c1_ff, "c2_ff": design["core"]["c2_over_c1"] * c1_ff,
            "coupling_ff": 200.0, "varactor_w_um": 30.0, "star_ff": 200.0, "base_cm_ff": 45.0}


def size(design_path, sweep_folder, work):
    design = read_design(design_path)
    corners = cornerlib.read()
    budget_path = design.get("layout", {}).get("wiring")
    budget = wiring.read(budget_path) if budget_path else {}
    bench = Bench(work, corners, budget)
    vco = design["vco"]

    # Step 2: branch current and emitters
    points = hbt.read_csv(Path(sweep_folder) / "ft.csv")
    low, high, peak = density_band(points, design["core"]["peak_ft_fraction"])
    branch = design["core"]["branch_ma"]
    core = {"branch_ma": branch, "band_ma_per_emitter": [round(low, 4), round(high, 4)], "peak_ft_ghz": round(peak, 2),
            "core_nx": emitters(branch, (low, high)), "cascode_nx": emitters(branch, (low, high), even=True),
            "tail_nx": emitters(branch, (low, high))}

    # Tank coil and feed coils
    coil = flow.size_coil(design)
    centre = vco["centre_ghz"] * 1e9
    tank = spiral.figures(coil, centre)
    lead_um = flow.coil_leads(coil).total_um
    lead_ph = spiral.self_inductance(lead_um, coil.w, flow.LEAD_THICKNESS_UM) * 1e12
    sizing = {"generator": GENERATOR, "design": str(design_path), "core": core,
              "tank_coil": {"shape": coil.shape, "turns": coil.turns, "w_um": coil.w, "s_um": coil.s, "d_um": coil.d,
                            "lead_um": lead_um, "coil_ph": round(tank.leff * 1e12, 3), "lead_ph": round(lead_ph, 3),
                            "leff_ph": round(tank.leff * 1e12 + lead_ph, 3), "q": round(tank.q, 2),
                            "greenhouse_ph": round(spiral.greenhouse_inductance(coil) * 1e12, 3)},
              "feed_coil": {"shape": "square", "turns": 1, "w_um": design["feed_coil"]["width_um"],
                            "s_um": design["feed_coil"]["space_um"], "d_um": 14.0},
              "tuning_ends_v": [vco["vtune_min_v"], vco["vtune_max_v"]]}
    if budget:
        sizing["wiring"] = {"budget": str(budget_path), "quarter_ff": budget}
    gate_v, well_ratio = tuning_map(design)
    sizing["tuning"] = {"gate_bias_v": round(gate_v, 4), "well_ratio": round(well_ratio, 4),
                        "window_v": list(design["varactor"]["window_v"])}

    # Steps 3 and 6: bias at tt, then C1 from the operating point and C2 from it
    sizing["values"] = first_values(design, 45.0)
    op = calibrate(bench, design, sizing)
    c1 = op["cbe"]
    sizing["values"]["c1_ff"] = round(c1, 3)
    sizing["values"]["c2_ff"] = round(design["core"]["c2_over_c1"] * c1, 3)
    assemble(design, sizing)

    # Step 5: varactor per um at the window ends, then the band from transients at the three corners
    low_v, high_v = design["varactor"]["window_v"]
    reference = varactor_device(REFERENCE_VARACTOR_UM, design)
    grid = sorted({round(v, 3) for v in np.arange(-0.2, 1.01, 0.1)} | {low_v, high_v})
    points = varactor.sweep(Path(work) / "varactor", reference["w_um"], reference["l_um"], reference["ng"], grid,
                            frequency_hz=centre)
    per_um = {"low": float(np.interp(high_v, points["v_gc"], points["c_ff"])) / reference["w_um"],
              "high": float(np.interp(low_v, points["v_gc"], points["c_ff"])) / reference["w_um"]}
    sizing["varactor_sweep"] = {"device": reference, "v_gc": points["v_gc"], "c_ff": [round(c, 3) for c in points["c_ff"]],
                                "q": [round(q, 2) for q in points["q"]]}
    band = place_band(bench, design, sizing, per_um)
    op = calibrate(bench, design, sizing)
    sizing["band"] = band

    # Step 7: star termination and 160 GHz feeds
    tt = band["frequencies_ghz"]["tt"]
    harmonic = 2 * math.sqrt(tt["low"] * tt["high"]) * 1e9
    sizing["values"]["base_cm_ff"] = round(base_common_mode(bench, sizing, harmonic, vco["vtune_min_v"]), 3)
    sizing["values"]["star_ff"] = round(star_capacitor(design, sizing, harmonic), 3)
    assemble(design, sizing)
    node = node_capacitance(bench, sizing, "out160p", 2 * centre)
    feed = schematic.feed_coil(1e12 / ((2 * math.pi * 2 * centre) ** 2 * node * 1e-15), 2 * centre,
                               design["feed_coil"]["width_um"], design["feed_coil"]["space_um"])
    sizing["feed_coil"].update(feed)
    sizing["feed_coil"]["node_ff"] = round(node, 3)
    op = calibrate(bench, design, sizing)
    harmonics = [2 * centre, 4 * centre]
    sizing["star"] = {"capacitor_ff": sizing["parts"]["star"]["ff"], "feed_ohm": design["star"]["feed_ohm"],
                      "harmonic_ghz": round(harmonic / 1e9, 3), "base_cm_ff": sizing["values"]["base_cm_ff"],
                      "impedance_ohm": {f"{f / 1e9:g}_ghz": [round(z.real, 3), round(z.imag, 3)]
                                        for f, z in zip(harmonics, star_impedance(bench, sizing, "tt", 1.65, harmonics))}}

    # Step 4: start-up at slow_hot
    sizing["startup"] = startup(bench, sizing, centre)
    check_startup(sizing["startup"])

    # Step 6: headroom at the two supply extremes
    rows = []
    for corner in HEADROOM_CORNERS:
        corner_op = operating_point(bench, sizing, corner)
        corner_op["vcc"] = corners[corner].vdd
        rows.append(headroom(corner_op, sizing, corner))
    sizing["headroom"] = rows
    check_headroom(rows)
    sizing["operating_point_tt"] = {name: round(value, 6) for name, value in op.items()}
    return sizing


# REPORT

def report(sizing):
    core, tank, star = sizing["core"], sizing["tank_coil"], sizing["star"]
    lines = [f"branch {core['branch_ma']} mA, core Nx {core['core_nx']}, cascode Nx {core['cascode_nx']}, tail Nx {core['tail_nx']}, "
             f"band {core['band_ma_per_emitter'][0]:.2f} to {core['band_ma_per_emitter'][1]:.2f} mA per emitter",
             f"tank coil d {tank['d_um']} um: {tank['leff_ph']} pH by the current sheet, {tank['greenhouse_ph']} pH by Greenhouse",
             f"C1 {sizing['values']['c1_ff']:.1f} fF, C2 {sizing['parts']['c2']['ff']:.1f} fF, "
             f"coupling {sizing['parts']['coupling']['ff']:.1f} fF, varactor {sizing['varactor']['w_um']:g}/{sizing['varactor']['l_um']:g} um "
             f"in {sizing['varactor']['ng']} fingers"]
    for corner, ends in sizing["band"]["frequencies_ghz"].items():
        lines.append(f"band at {corner}: {ends['low']:.2f} to {ends['high']:.2f} GHz (3 ns transients)")
    for name, (re_, im) in star["impedance_ohm"].items():
        lines.append(f"star impedance at {name.replace('_ghz', ' GHz')}: {re_:.2f} {im:+.2f}j ohm")
    lines.append(f"star capacitor {star['capacitor_ff']:.1f} fF, feed coil d {sizing['feed_coil']['d_um']} um "
                 f"for {sizing['feed_coil']['node_ff']:.1f} fF at out160p")
    for row in sizing["startup"]:
        lines.append(f"start-up at {STARTUP_CORNER}, vtune {row['vtune_v']} V: {row['r_core_ohm']:.2f} ohm against "
                     f"{row['r_coil_ohm']:.2f} ohm, ratio {row['ratio']:.2f}")
    for row in sizing["headroom"]:
        lines.append(f"headroom at {row['corner']} ({row['vcc_v']} V): tail {row['tail_vce_v']:.3f} V "
                     f"({row['tail_vce_least_v']:.3f} to {row['tail_vce_peak_v']:.3f}), core {row['core_vce_v']:.3f} V "
                     f"(peak {row['core_vce_peak_v']:.3f}), cascode {row['cascode_vce_v']:.3f} V "
                     f"(peak {row['cascode_vce_peak_v']:.3f}), load {row['load_drop_v']:.3f} V, base-collector peak {row['vbc_peak_v']:.3f} V")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR, description="Size the quadrature VCO and write its schematic")
    parser.add_argument("--design", default="designs/vco.toml")
    parser.add_argument("--sweep", default="build/hbt", help="folder of the HBT sweep (ft.csv)")
    parser.add_argument("--out", default="build/vco/sizing.json")
    parser.add_argument("--schematic", default="cells/vco.spice")
    parser.add_argument("--work", default="build/vco/work")
    arguments = parser.parse_args(argv)
    try:
        sizing = size(arguments.design, arguments.sweep, arguments.work)
    except (flow.DesignError, SizingError, hbt.SweepError, ngspice.SimulationError, kit.KitError, cornerlib.CornerError,
            schematic.SchematicError, spiral.CoilError, varactor.VaractorError, wiring.WiringError) as error:
        print(f"sizer failed: {error}", file=sys.stderr)
        return 2
    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(sizing, indent=1) + "\n")
    header = f"generated by ondloopsizer size from {Path(arguments.design).as_posix()}"
    Path(arguments.schematic).write_text(schematic.netlist(sizing, header))
    print(report(sizing))
    return 0


if __name__ == "__main__":
    sys.exit(main())
