"""Blarik model bench"""

import json
import os
import resource
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import blarik  # noqa: E402
import snm  # noqa: E402
import spice  # noqa: E402
from spice import SpiceError  # noqa: E402

BENCHES = os.path.join(ROOT, "benches")
READ_ROW = 10
RAMPS_NS = (0.25, 0.5, 1, 2, 4, 8)
# RBL is held at vdd until this time in each ramp run of benches/model_column.sp
RAMP_START = 4.5e-9


def environment():
    """The sign-off's settings for this run."""
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD",
             "SIGNOFF_TEMP", "SIGNOFF_SEED", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError(f"not set: {', '.join(missing)} (the bench runs under signoff)")
    settings = {name: os.environ[name] for name in names}
    settings["vdd"] = float(settings["SIGNOFF_VDD"])
    settings["temp"] = float(settings["SIGNOFF_TEMP"])
    settings["stdcells"] = os.path.join(settings["PDK_ROOT"], "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                                        "spice", "sg13g2_stdcell.spice")
    return settings


# ---- the drawn column ----

def column_nodes(devices):
    """Find the nodes and devices of the read path in the flattened column."""
    rbl = "xc.rbl"
    on_rbl = [device for device in devices if rbl in (device["d"], device["s"])]
    if not on_rbl:
        raise SpiceError("the column's netlist has no device on its net rbl")

    def other(device, node):
        return device["s"] if device["d"] == node else device["d"]

    # read stacks: RWLk over the NMOS gated by Q
    stacks = {}
    for device in on_rbl:
        if device["model"] == "sg13_lv_nmos" and device["g"].startswith("rwl"):
            row = int(device["g"][3:])
            middle = other(device, rbl)
            lower = [d for d in devices if d is not device and middle in (d["d"], d["s"])
                     and other(d, middle) == "0" and d["model"] == "sg13_lv_nmos"]
            if len(lower) != 1:
                raise SpiceError(f"read stack of row {row}: {len(lower)} lower devices")
            q = lower[0]["g"]
            pulldown = [d for d in devices if d["model"] == "sg13_lv_nmos" and q in (d["d"], d["s"])
                        and other(d, q) == "0" and d["g"] != q and d is not lower[0]]
            if not pulldown:
                raise SpiceError(f"no pull-down on node {q} of row {row}")
            stacks[row] = {"device": device, "q": q, "qb": pulldown[0]["g"]}
    if sorted(stacks) != list(range(16)):
        raise SpiceError(f"read stacks found for rows {sorted(stacks)}, not 0 to 15")

    # precharge and keeper, the PMOS on RBL
    precharge = [d for d in on_rbl if d["model"] == "sg13_lv_pmos" and other(d, rbl) == "vddp"]
    keeper = [d for d in on_rbl if d["model"] == "sg13_lv_pmos" and other(d, rbl) != "vddp"]
    if len(precharge) != 1 or len(keeper) != 1:
        raise SpiceError(f"RBL has {len(precharge)} precharge and {len(keeper)} keeper devices, not one each")

    # sense output, at the drain of the NMOS that RBL drives to VSS
    outputs = {other(d, "0") for d in devices if d["model"] == "sg13_lv_nmos" and d["g"] == rbl
               and "0" in (d["d"], d["s"])}
    if len(outputs) != 1:
        raise SpiceError(f"RBL drives {len(outputs)} NMOS outputs to VSS, not one sense output")
    sense_out = outputs.pop()

    # latch node under the output inverter
    output = [d for d in devices if d["model"] == "sg13_lv_pmos" and {d["d"], d["s"]} == {"q", "vddp"}]
    if not output:
        raise SpiceError("no output PMOS from VDDP to Q")
    return {"rbl": rbl, "stacks": stacks, "precharge": precharge[0], "keeper": keeper[0],
            "so": sense_out, "qb": output[0]["g"]}


def into_rbl(device, ids):
    """A device's current into RBL from its drain current.

    The PSP model reports the channel current as a magnitude, whichever terminal it enters: the
    PMOS on RBL come from VDDP and feed it, the read stacks go to VSS and drain it.
    """
    return np.abs(ids) if device["model"] == "sg13_lv_pmos" else -np.abs(ids)


def column_include(nodes, path):
    """Start states of the cells and the latch, and the vectors to save."""
    lines = ["* cells' and latch's start states, pulled through 1 mS at the operating point only",
             "vpull pull 0 pwl(0 1m 10p 0)"]
    targets = []
    for row, stack in sorted(nodes["stacks"].items()):
        high = row == READ_ROW
        targets += [(stack["q"], high), (stack["qb"], not high)]
    targets += [(nodes["qb"], True), ("q", False)]
    for k, (node, high) in enumerate(targets):
        level = "{vdd}" if high else "0"
        lines.append(f"bpull{k} 0 {node} i = v(pull)*({level} - v({node}))")
    saves = ["v(rwl10)", "v(q)", f"v({nodes['rbl']})", f"v({nodes['so']})", "i(vf)"]
    saves += [spice.device_current(nodes[name]) for name in ("keeper", "precharge")]
    saves += [spice.device_current(stack["device"]) for row, stack in sorted(nodes["stacks"].items())]
    lines.append(".save " + " ".join(saves))
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def capacitance_points(log, count=17):
    """RBL capacitance against its level, from the column deck's c_rbl_point lines."""
    points = []
    for line in log.splitlines():
        if line.startswith("c_rbl_point ="):
            fields = line.split("=", 1)[1].split()
            try:
                level, capacitance = (float(field) for field in fields)
            except ValueError:
                raise SpiceError(f"model_column.log: unreadable line '{line.strip()}'") from None
            if not capacitance > 0:
                raise SpiceError(f"model_column.log: capacitance {capacitance} F at {level} V")
            points.append((level, capacitance))
    if len(points) != count:
        raise SpiceError(f"model_column.log: {len(points)} of {count} capacitance points")
    return np.array(points)


def run_column(settings):
    """The column deck: currents, trip point, capacitance, delays and the transistor read."""
    folder = settings["SIGNOFF_DIR"]
    print("model: column deck (extracted column, same draws for model and transistor read)", flush=True)
    subckts = spice.read_subckts(settings["SIGNOFF_NETLIST"])
    devices, capacitors = spice.flatten(subckts, "column", "xc")
    nodes = column_nodes(devices)
    rbl = nodes["rbl"]
    c_wire = sum(c for a, b, c in capacitors if rbl in (a, b) and a != b)

    column_include(nodes, os.path.join(folder, "model_column_nodes.spice"))
    deck = os.path.join(folder, "model_column.sp")
    spice.write_deck(os.path.join(BENCHES, "model_column.sp"), deck,
                     [settings["SIGNOFF_HEADER"], settings["SIGNOFF_NETLIST"], settings["stdcells"],
                      "model_column_nodes.spice"])
    log = spice.run_ngspice(deck, folder, "model_column.log")

    # read currents into RBL and the sense's transfer
    path = os.path.join(folder, "model_column_dc.raw")
    dc = spice.read_raw(path)[0]
    v_rbl = spice.vector(dc, f"v({rbl})", path)
    trip_path = os.path.join(folder, "model_column_trip.raw")
    trip = spice.read_raw(trip_path)[0]
    v_trip = spice.vector(trip, f"v({rbl})", trip_path)
    so = spice.vector(trip, f"v({nodes['so']})", trip_path)

    def current(device):
        return into_rbl(device, spice.vector(dc, spice.device_current(device), path))

    i_read = -current(nodes["stacks"][READ_ROW]["device"])
    i_keep = current(nodes["keeper"])
    i_pre = current(nodes["precharge"])
    others = [current(stack["device"]) for row, stack in nodes["stacks"].items() if row != READ_ROW]
    i_leak = np.mean(others, axis=0)

    # check the devices' currents against the forcing source's
    i_force = -spice.vector(dc, "i(vf)", path)
    residual = i_force - i_read + i_keep + i_pre + blarik.UNSELECTED * i_leak
    if np.max(np.abs(residual)) > 0.02 * np.max(np.abs(i_read)) + 1e-9:
        raise SpiceError(f"{path}: RBL's device currents miss the forcing current by "
                         f"{np.max(np.abs(residual)) * 1e9:.1f} nA: a device on RBL is not accounted for")

    c_levels = capacitance_points(log)

    # ramps and the transistor read
    ramps = {}
    for ramp in RAMPS_NS:
        path = os.path.join(folder, f"model_column_ramp_{ramp}.raw")
        run = spice.read_raw(path)[0]
        ramps[ramp] = {
            "time": spice.vector(run, "time", path),
            "rwl": spice.vector(run, "v(rwl10)", path),
            "rbl": spice.vector(run, f"v({rbl})", path),
            "q": spice.vector(run, "v(q)", path),
            "i_read": np.abs(spice.vector(run, spice.device_current(nodes["stacks"][READ_ROW]["device"]), path)),
        }

    path = os.path.join(folder, "model_column_read.raw")
    run = spice.read_raw(path)[0]
    read = {"time": spice.vector(run, "time", path), "rwl": spice.vector(run, "v(rwl10)", path),
            "q": spice.vector(run, "v(q)", path), "rbl": spice.vector(run, f"v({rbl})", path)}

    return {"v_rbl": v_rbl, "v_trip": v_trip, "so": so, "i_read": i_read, "i_keep": i_keep, "i_leak": i_leak,
            "i_pre": i_pre, "c_levels": c_levels, "c_wire": c_wire, "ramps": ramps, "read": read}


def read_figures(column, vdd):
    """The model's read access against the transistor read of the same column."""
    half = vdd / 2
    v_m = blarik.trip_point(column["v_trip"], column["so"], half)
    i_read = blarik.swing_mean(column["v_rbl"], column["i_read"], vdd, v_m)
    i_keep = blarik.swing_mean(column["v_rbl"], column["i_keep"], vdd, v_m)
    i_leak = blarik.swing_mean(column["v_rbl"], column["i_leak"], vdd, v_m)
    c_rbl = blarik.swing_mean(column["c_levels"][:, 0], column["c_levels"][:, 1], vdd, v_m)
    t_rbl = blarik.discharge_time(c_rbl, vdd, v_m, i_read, i_keep, i_leak)

    # take wordline and sense delays from the ramps
    slopes, delays, wordline = [], [], []
    for ramp, run in sorted(column["ramps"].items()):
        t_wl50 = spice.crossing(run["time"], run["rwl"], half, rising=True)
        t_trip = spice.crossing(run["time"], run["rbl"], v_m, rising=False, after=RAMP_START)
        t_q = spice.crossing(run["time"], run["q"], half, rising=True, after=RAMP_START)
        if t_wl50 is None or t_trip is None or t_q is None:
            raise SpiceError(f"ramp of {ramp} ns: RWL10, RBL or Q did not cross its level")
        wordline.append(blarik.wordline_delay(run["time"], run["i_read"], t_wl50, RAMP_START))
        slopes.append(vdd / (ramp * 1e-9))
        delays.append(t_q - t_trip)
    t_wl = float(np.mean(wordline))
    t_sense = blarik.sense_delay(slopes, delays, (vdd - v_m) / t_rbl)
    t_model = t_wl + t_rbl + t_sense

    # time the transistor read
    read = column["read"]
    t_wl50 = spice.crossing(read["time"], read["rwl"], half, rising=True)
    t_q = spice.crossing(read["time"], read["q"], half, rising=True)
    if t_wl50 is None or t_q is None or t_q < t_wl50:
        raise SpiceError("the transistor read gave no Q rising after RWL10")
    t_transistor = t_q - t_wl50
    return {
        "t_model_ns": t_model * 1e9, "t_transistor_ns": t_transistor * 1e9,
        "read_access_err_pct": abs(t_model - t_transistor) / t_transistor * 100,
        "t_wl_ns": t_wl * 1e9, "t_rbl_ns": t_rbl * 1e9, "t_sense_ns": t_sense * 1e9,
        "v_m_mv": v_m * 1e3, "c_rbl_ff": c_rbl * 1e15, "c_rbl_wire_ff": column["c_wire"] * 1e15,
        "i_read_ua": i_read * 1e6, "i_keep_ua": i_keep * 1e6, "i_leak_pa": i_leak * 1e12,
    }


# ---- hold margins of many cells ----

HOLD_CELLS = 48
HOLD_SUPPLIES = ("0.45", "0.6", "0.7", "0.8")


def run_hold(settings):
    """Hold margin mean and sigma at each supply, from many cells with their own draws."""
    folder = settings["SIGNOFF_DIR"]
    print(f"model: hold deck ({HOLD_CELLS} bit cells, supplies {', '.join(HOLD_SUPPLIES)} V)", flush=True)
    lines = [f"* {HOLD_CELLS} bit cells in hold, each forced through its own switches"]
    for k in range(HOLD_CELLS):
        lines += [f"xh{k} wbl wblb rbl wwl rwl vdd vdd 0 bitcell",
                  f"bfq{k} 0 xh{k}.q i = v(gq)*(v(fq) - v(xh{k}.q))",
                  f"bfqb{k} 0 xh{k}.qb i = v(gqb)*(v(fqb) - v(xh{k}.qb))"]
    lines.append(".save " + " ".join(f"v(xh{k}.q) v(xh{k}.qb)" for k in range(HOLD_CELLS)))
    with open(os.path.join(folder, "model_hold_cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    deck = os.path.join(folder, "model_hold.sp")
    spice.write_deck(os.path.join(BENCHES, "model_hold.sp"), deck,
                     [settings["SIGNOFF_HEADER"], os.path.join(ROOT, "cells", "bitcell.spice"),
                      "model_hold_cells.spice"])
    spice.run_ngspice(deck, folder, "model_hold.log")

    # take the smaller lobe of each cell
    mu, sigma = [], []
    for supply in HOLD_SUPPLIES:
        curves = {}
        for forced in ("q", "qb"):
            path = os.path.join(folder, f"model_hold_{supply}_{forced}.raw")
            curves[forced] = spice.read_raw(path)[0], path
        margins = []
        for k in range(HOLD_CELLS):
            cell = {forced: list(zip(spice.vector(plot, f"v(xh{k}.q)", path),
                                     spice.vector(plot, f"v(xh{k}.qb)", path)))
                    for forced, (plot, path) in curves.items()}
            try:
                margins.append(min(snm.lobe_margins(cell)))
            except snm.ButterflyError as error:
                raise SpiceError(f"hold butterfly of cell {k} at {supply} V: {error}") from None
        mu.append(float(np.mean(margins)))
        sigma.append(float(np.std(margins, ddof=1)))
    return {"supplies": [float(s) for s in HOLD_SUPPLIES], "mu": mu, "sigma": sigma}


# ---- write margins of a row ----

WRITE_CELLS = 16
# a write driver's nodes at rest (WEN, CLR and ISO low, D low), for the write deck's first guess
WDRV_REST = [("db", "{vw}"), ("en", "0"), ("en1", "0"), ("en2", "0"), ("isob", "{vw}"), ("n5", "0"), ("n6", "0"),
             ("n7", "0"), ("n8", "0"), ("n9", "0"), ("nclr", "{vw}"), ("pd1", "0"), ("pd2", "0"), ("pu1", "{vw}"),
             ("pu2", "{vw}"), ("wenb", "{vw}")]


def run_write(settings):
    """Write margin mean and sigma at 0.8 V, bisected cell by cell on a row of 16."""
    folder = settings["SIGNOFF_DIR"]
    print(f"model: write deck (a row of {WRITE_CELLS} judged cells at 0.8 V)", flush=True)
    lines = [f"* {WRITE_CELLS} judged cells, each with its own write wordline gate, driver and supply"]
    for k in range(WRITE_CELLS):
        lines += [
            f"vwl{k} vwl{k} 0 {{vw}}",
            f"xgw{k}p1 wpn{k} wp vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1",
            f"xgw{k}p2 wpn{k} vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1",
            f"xgw{k}p3 wpn{k} vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u ng=1",
            f"xgw{k}n1 wpn{k} wp gw{k}a 0 sg13_lv_nmos w=0.6u l=0.13u ng=1",
            f"xgw{k}n2 gw{k}a vdd gw{k}b 0 sg13_lv_nmos w=0.6u l=0.13u ng=1",
            f"xgw{k}n3 gw{k}b vdd 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1",
            f"xdw{k}p wwl{k} wpn{k} vwl{k} vwl{k} sg13_lv_pmos w=1.0u l=0.13u ng=1",
            f"xdw{k}n wwl{k} wpn{k} 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1",
            f"xcww{k} wwl{k} 0 cparasitic c=17f",
            f"xc{k} wbl{k} wblb{k} vdd wwl{k} 0 vddc vdd 0 bitcell",
            f"xd{k} d wen clr iso wbl{k} wblb{k} vdd 0 wdrv",
            f"xcb{k} wbl{k} 0 cparasitic c=10f",
            f"xcbb{k} wblb{k} 0 cparasitic c=10f",
            f"bstart{k} 0 xc{k}.q i = v(pull)*(v(start) - v(xc{k}.q))",
        ]
    # each operating point's first guess, as in benches/write_margin.sp: the rail each node rests at
    # before WWLEN rises, the write bitlines high, the cells at mid-supply where the start pull sets them
    for k in range(WRITE_CELLS):
        lines.append(f".nodeset v(wpn{k})={{vw}} v(gw{k}a)=0 v(gw{k}b)=0 v(wwl{k})=0 v(wbl{k})={{vw}} v(wblb{k})={{vw}}")
        lines.append(f"+ v(xc{k}.q)={{vw/2}} v(xc{k}.qb)={{vw/2}} v(xc{k}.rs)=0")
        lines.append(f".nodeset " + " ".join(f"v(xd{k}.{node})={level}" for node, level in WDRV_REST[:8]))
        lines.append(f"+ " + " ".join(f"v(xd{k}.{node})={level}" for node, level in WDRV_REST[8:]))
    lines.append(".save v(wwl0) " + " ".join(f"v(xc{k}.q) v(xc{k}.qb)" for k in range(WRITE_CELLS)))
    with open(os.path.join(folder, "model_write_cells.spice"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    deck = os.path.join(folder, "model_write.sp")
    spice.write_deck(os.path.join(BENCHES, "model_write.sp"), deck,
                     [settings["SIGNOFF_HEADER"]]
                     + [os.path.join(ROOT, "cells", f"{cell}.spice") for cell in ("bitcell", "hdr", "wdrv", "wassist")]
                     + [settings["stdcells"], "model_write_cells.spice"])
    log = spice.run_ngspice(deck, folder, "model_write.log")

    margins = write_margins(log)
    return {"mu": float(np.mean(margins)), "sigma": float(np.std(margins, ddof=1)), "margins": margins}


def write_margins(log, cells=WRITE_CELLS):
    """Each cell's margin in volts, the smaller of its two polarities, from the write deck's log."""
    steps = {}
    grid = None
    for line in log.splitlines():
        if not line.startswith(("wm_cell =", "wm_grid =")):
            continue
        fields = line.split("=", 1)[1].split()
        try:
            if line.startswith("wm_grid") and len(fields) == 1:
                grid = float(fields[0])
            elif line.startswith("wm_cell") and len(fields) == 3:
                steps[(int(fields[0]), int(fields[1]))] = float(fields[2])
            else:
                raise ValueError
        except ValueError:
            raise SpiceError(f"model_write.log: unreadable line '{line.strip()}'") from None
    wanted = [(polarity, k) for polarity in (0, 1) for k in range(cells)]
    if grid is None or not grid > 0:
        raise SpiceError("model_write.log: no step size (wm_grid)")
    if sorted(steps) != wanted:
        raise SpiceError(f"model_write.log: {len(steps)} of {len(wanted)} cell margins")
    return [min(steps[(0, k)], steps[(1, k)]) * grid for k in range(cells)]


# ---- retention leakage ----

LEAK_SUPPLIES = ("0.45", "0.5", "0.6", "0.7", "0.8")
LEAK_CELLS = 16


def run_leakage(settings):
    """Cell and always-on periphery leakage against supply and temperature, and their fits."""
    folder = settings["SIGNOFF_DIR"]
    print("model: leakage deck (cells and always-on periphery, -20 to 85 C)", flush=True)
    deck = os.path.join(folder, "model_leak.sp")
    spice.write_deck(os.path.join(BENCHES, "model_leak.sp"), deck,
                     [settings["SIGNOFF_HEADER"], os.path.join(ROOT, "cells", "bitcell.spice"),
                      os.path.join(ROOT, "cells", "pwrctl.spice"), settings["stdcells"]])
    spice.run_ngspice(deck, folder, "model_leak.log")

    v, t, cell, periphery = [], [], [], []
    for supply in LEAK_SUPPLIES:
        path = os.path.join(folder, f"model_leak_{supply}.raw")
        plot = spice.read_raw(path)[0]
        level = float(supply)

        # check the retention state: ISO and SLEEP high, each cell holding its start value
        for node in ("v(iso)", "v(xpc.sleep)", "v(xc0.qb)", "v(xc8.q)"):
            if np.min(spice.vector(plot, node, path)) < 0.9 * level:
                raise SpiceError(f"{path}: {node} below 90% of {supply} V: not the retention state")
        temps = spice.vector(plot, "temp-sweep", path)
        v += [level] * len(temps)
        t += list(temps)
        cell += list(-spice.vector(plot, "i(vcell)", path) / LEAK_CELLS)
        periphery += list(-spice.vector(plot, "i(vper)", path))
    return {"v": v, "t": t, "cell": cell, "periphery": periphery,
            "cell_fit": blarik.fit_leakage(v, t, cell), "periphery_fit": blarik.fit_leakage(v, t, periphery)}


# ---- figures ----

def main():
    try:
        settings = environment()
        column = run_column(settings)
        figures = read_figures(column, settings["vdd"])
        hold = run_hold(settings)
        write = run_write(settings)
        leak = run_leakage(settings)

        figures["bfp_0v6"] = blarik.bit_failure(0.6, hold["supplies"], hold["mu"], hold["sigma"],
                                                write["mu"], write["sigma"])
        for supply, mu, sigma in zip(HOLD_SUPPLIES, hold["mu"], hold["sigma"]):
            name = supply.replace(".", "v")
            figures[f"snm_mu_{name}_mv"] = mu * 1e3
            figures[f"snm_sigma_{name}_mv"] = sigma * 1e3
        figures["wm_mu_mv"] = write["mu"] * 1e3
        figures["wm_sigma_mv"] = write["sigma"] * 1e3
        for part, scale, unit in (("cell", 1e12, "pa"), ("periphery", 1e9, "na")):
            i0, v_d, t_s, error = leak[f"{part}_fit"]
            figures[f"{part}_i0_{unit}"] = i0 * scale
            figures[f"{part}_vd_mv"] = v_d * 1e3
            figures[f"{part}_ts_c"] = t_s
            figures[f"{part}_fit_err_pct"] = error * 100
        figures["i_ret_0v6_na"] = float(blarik.retention_current(0.6, settings["temp"], leak["cell_fit"],
                                                                  leak["periphery_fit"])) * 1e9
    except (SpiceError, blarik.ModelError) as error:
        print(f"model: error: {error}", file=sys.stderr)
        return 1

    # parameters for the datasheet and the retention sweep
    record = {
        "corner": settings["SIGNOFF_CORNER"], "seed": int(settings["SIGNOFF_SEED"]),
        "vdd": settings["vdd"], "temp": settings["temp"], "figures": figures,
        "hold": hold, "write": write,
        "leakage": {"t0": blarik.T0, "cell": leak["cell_fit"][:3], "periphery": leak["periphery_fit"][:3]},
    }
    with open(os.path.join(settings["SIGNOFF_DIR"], "model.json"), "w") as handle:
        json.dump(record, handle, indent=1)

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"model: {sum(u.ru_utime + u.ru_stime for u in used):.1f} s of CPU", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
