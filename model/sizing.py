#!/usr/bin/env python3
"""Switch and residue pair tables of APURA, and gm/ID tables of the sg13_lv devices.

All three come from ngspice DC sweeps of the kit's models:

  switches  on-resistance of every signal switch of the converter at ss, -40 C and
            vdd = 1.03 V (the bottom of the supply ripple), carrying 0.45, 0.5, 0.7,
            0.9 and 0.95 V. The sizes are read from the cells:
                sample_in    apura_sample xtrack_p      (pass devices of its cell)
                bank_out     apura_core xa_out_nmos_p1, xa_out_pmos_p1
                bank_vrefm   apura_bank xraise2_m       (pass device of its cell)
                bank_vrefp   apura_bank xfixed_p1       PMOS, gate at 0
                bank_top     apura_core xa_gate_nmos_p, xa_gate_pmos_p
                bank_vcmi    apura_core xa_vcmi_nmos_p, xa_vcmi_pmos_p
                pair_reset   apura_respair xmrp         PMOS, gate at 0
            The pass devices are xpass_n of apura_bootswitch (an NMOS alone) and
            xpass_n1 and xpass_p1 of apura_bootswitch_quad. A bootstrapped NMOS
            has its gate at its source + 0.86 vdd: the bootstrap capacitor shares
            its charge with the gate node and holds Vgs near 0.86 vdd at ss, so
            the full vdd would be optimistic. PMOS gates are at 0.
            Ron = dV / I with dV = 10 mV across the switch, centred on the carried
            voltage, NMOS bulk at 0 and PMOS bulk at vdd. Each switch is checked
            against 0.5 kohm over the range of voltages it carries; any printed
            value above 0.5 kohm is marked with '*'. A table per um of width
            (Ron*W, ohm*um, minimum length) is printed first.
  pair      apura_respair with apura_bias and apura_ladder as they are: references
            0.9 and 0.5 V through 50 ohm, vcmo from the ladder tap t70, rst at 0,
            rst_b at vdd, gates driven to vcmi +- vd/2 through 100 ohm. vd is swept
            from -0.2 to 0.2 V in 2 mV steps at tt, ss (-40 C, 1.08 V), ss_hot
            (125 C, 1.08 V) and ff (125 C, 1.32 V), with the MOS, resistor and
            capacitor corners of each. Per corner:
                Gpair      |d(outp - outm)/d(vd)| at vd = 0; its sign must be
                           negative, since outp is the drain of the gp device
                slope      slope at vd = +-0.13 V over the slope at 0, the lower
                           side (at least 0.85, the design review's DR-5)
                load drop  vdd - v(outp) at vd = 0, including the sink current
                cm         output common mode at vd = 0, vcmi and vcmo
                currents   drain currents of the pair device xmp and the sink
                           xmcp, the pair's share of the load drop and the
                           tail Vds (v(sp)), all at vd = 0
  gmid      sg13_lv_nmos and sg13_lv_pmos at L = 0.13, 0.3, 0.5 and 1 um at the
            four corners, Vgs from 0 to vdd, |Vds| = vdd/2, source on bulk:
            gm/ID, Vgs and gm*ro at given current densities ID/W, where
                gm = dID/dVgs,   1/ro = gds = dID/dVds   (Vds stepped by 10 mV).

Without --only the switch and pair tables are printed. The full sweeps and the
summaries go to CSV files in the output folder. ngspice runs with one thread,
one deck after another. The script exits non-zero when a cell line cannot be
read, a simulation fails or a figure cannot be measured; a switch or pair
figure outside its budget is reported in the table but is not an error.
Needs PDK_ROOT (PDK is set to ihp-sg13g2 here).

Examples:
  python3 model/sizing.py
  python3 model/sizing.py --out build/tables --switch vrefm:tg_boot:4:2
  python3 model/sizing.py --only gmid
"""

import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CELLS = ROOT / "cells"

LENGTHS_UM = [0.13, 0.3, 0.5, 1.0]
L_MIN_UM = 0.13
WIDTH_UM = 2.0                        # gm/ID devices, one finger
DENSITIES_UA_PER_UM = [0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0]
VDS_STEP = 0.01
VGS_STEP = 0.005

CORNERS = {                           # name: (MOS section, resistor and capacitor corner, vdd, temperature)
    "tt": ("mos_tt", "typ", 1.20, 27),
    "ss": ("mos_ss", "wcs", 1.08, -40),
    "ss_hot": ("mos_ss", "wcs", 1.08, 125),
    "ff": ("mos_ff", "bcs", 1.32, 125),
}

SWITCH_CORNER = ("mos_ss", "wcs", 1.03, -40)
SWITCH_VOLTAGES = [0.45, 0.5, 0.7, 0.9, 0.95]
SWITCH_DV = 0.01
SWITCH_STEP = 0.005
SWITCH_LIMIT_OHM = 500.0
BOOT_VGS_FRACTION = 0.86              # bootstrapped Vgs over vdd at ss
SWITCH_KINDS = ["nmos", "nmos_boot", "pmos", "tg", "tg_boot"]

# the pass devices of each bootstrapped switch cell; None where the cell has no PMOS
BOOTSTRAP_CELLS = {
    "apura_bootswitch": ("xpass_n", None),
    "apura_bootswitch_quad": ("xpass_n1", "xpass_p1"),
}

# signal switches: name, cell file, instance, lowest and highest carried voltage
SIGNAL_SWITCHES = [
    ("sample_in", "apura_sample", "xtrack_p", 0.45, 0.95),
    ("bank_out", "apura_core", "xa_out_p1", 0.45, 0.95),
    ("bank_vrefm", "apura_bank", "xraise2_m", 0.5, 0.5),
    ("bank_vrefp", "apura_bank", "xfixed_p1", 0.9, 0.9),
    ("bank_top", "apura_core", "xa_gate_p", 0.45, 0.95),
    ("bank_vcmi", "apura_core", "xa_vcmi_p", 0.72, 0.86),
    ("pair_reset", "apura_respair", "xmrp", 0.72, 0.86),
]

PAIR_SWEEP = (-0.2, 0.2, 0.002)
PAIR_SLOPE_AT = 0.13
PAIR_SLOPE_MIN = 0.85
PAIR_CURRENT = "@n.xpair.{}.nsg13_lv_nmos[ids]"   # drain current of a device of apura_respair
PAIR_DRIVE_OHM = 100
REFERENCE_OHM = 50
VREFP, VREFM = 0.9, 0.5


class Failure(Exception):
    """A cell line that cannot be read, a failed simulation or a figure that cannot be measured."""


# ---------------------------------------------------------------- cells

def cell_lines(cell):
    """Lines of a cell file with continuation lines joined and comments dropped."""
    path = CELLS / f"{cell}.spice"
    if not path.exists():
        raise Failure(f"{path} not found")
    lines = []
    for raw in path.read_text().splitlines():
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance(cell, name):
    """Nodes, model and parameters of one instance line of a cell."""
    pattern = re.compile(rf"^{re.escape(name)}\s+(.*)$", re.IGNORECASE)
    for line in cell_lines(cell):
        match = pattern.match(line)
        if match:
            tokens = match.group(1).split()
            positional = [t for t in tokens if "=" not in t]
            parameters = dict(t.split("=", 1) for t in tokens if "=" in t)
            if len(positional) < 2:
                raise Failure(f"cells/{cell}.spice: cannot read the instance line {name}: {line}")
            return positional[:-1], positional[-1].lower(), {k.lower(): v for k, v in parameters.items()}
    raise Failure(f"cells/{cell}.spice: no instance line {name}")


def si(text):
    """A SPICE number with a scale suffix, in base units."""
    match = re.fullmatch(r"([-+0-9.eE]+?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise Failure(f"cannot read the number {text}")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, None: 1.0}
    return float(match.group(1)) * scale[match.group(2)]


def mos_device(cell, name, polarity):
    """Size of one MOSFET instance line, as the text the cell gives it."""
    nodes, model, parameters = instance(cell, name)
    if model != f"sg13_lv_{polarity}" or len(nodes) != 4:
        raise Failure(f"cells/{cell}.spice: {name} is not an sg13_lv_{polarity} (found {model})")
    for key in ("w", "l"):
        if key not in parameters:
            raise Failure(f"cells/{cell}.spice: {name} has no {key}=")
    keys = [k for k in ("w", "l", "ng", "as", "ad", "ps", "pd") if k in parameters]
    return {"cell": cell, "name": name, "w_um": si(parameters["w"]) * 1e6, "l_um": si(parameters["l"]) * 1e6,
            "text": " ".join(f"{k}={parameters[k]}" for k in keys)}


# pass devices that the drawn core holds apart from their gate drives
CORE_SWITCHES = {"xa_out_p1": ("xa_out_nmos_p1", "xa_out_pmos_p1"),
                 "xa_gate_p": ("xa_gate_nmos_p", "xa_gate_pmos_p"),
                 "xa_vcmi_p": ("xa_vcmi_nmos_p", "xa_vcmi_pmos_p")}


def switch_from_cells(label, cell, name, low, high):
    """A signal switch of the converter: its kind and pass devices, as the cells have them."""
    if name in CORE_SWITCHES:
        n_name, p_name = CORE_SWITCHES[name]
        return {"name": label, "kind": "tg_boot", "where": f"{cell} {n_name} and {p_name}",
                "nmos": mos_device(cell, n_name, "nmos"), "pmos": mos_device(cell, p_name, "pmos"),
                "low": low, "high": high}
    nodes, model, _ = instance(cell, name)
    if model in BOOTSTRAP_CELLS:
        n_name, p_name = BOOTSTRAP_CELLS[model]
        return {"name": label, "kind": "tg_boot" if p_name else "nmos_boot", "where": f"{cell} {name} ({model})",
                "nmos": mos_device(model, n_name, "nmos"),
                "pmos": mos_device(model, p_name, "pmos") if p_name else None,
                "low": low, "high": high}
    if model == "sg13_lv_pmos":
        return {"name": label, "kind": "pmos", "where": f"{cell} {name}",
                "nmos": None, "pmos": mos_device(cell, name, "pmos"), "low": low, "high": high}
    if model == "sg13_lv_nmos":
        return {"name": label, "kind": "nmos", "where": f"{cell} {name}",
                "nmos": mos_device(cell, name, "nmos"), "pmos": None, "low": low, "high": high}
    raise Failure(f"cells/{cell}.spice: {name} is a {model}, not a MOSFET or a bootstrapped switch")


def vrefp_switch_notes(reference):
    """Every PMOS of the bank that reaches vrefp should have the size of xfixed_p1."""
    notes = []
    for line in cell_lines("apura_bank"):
        tokens = line.split()
        if len(tokens) > 5 and tokens[5].lower() == "sg13_lv_pmos" and "vrefp" in tokens[1:5]:
            device = mos_device("apura_bank", tokens[0], "pmos")
            if device["text"] != reference["text"]:
                notes.append(f"apura_bank {tokens[0]} ({device['text']}) differs from "
                             f"{reference['name']} ({reference['text']})")
    return notes


# ---------------------------------------------------------------- decks

def diffusion(w_um, fingers=1):
    """Junction areas and perimeters of one device, as the kit's layout makes them."""
    z1, z2 = 0.34, 0.38
    wf = w_um / fingers
    if fingers % 2:
        area = wf * (z1 + (fingers - 1) / 2 * z2)
        perimeter = 2 * (wf * ((fingers - 1) / 2 + 1) + z1 + (fingers - 1) / 2 * z2)
        a_s, a_d, p_s, p_d = area, area, perimeter, perimeter
    else:
        inner = max(fingers - 2, 0) / 2
        a_s = wf * (2 * z1 + inner * z2)
        a_d = wf * z2 / 2 * fingers
        p_s = 2 * (wf * (2 + inner) + 2 * z1 + inner * z2)
        p_d = (wf + z2) * fingers
    return f"as={a_s:.4g}p ad={a_d:.4g}p ps={p_s:.4g}u pd={p_d:.4g}u"


def mosfet(name, d, g, s, b, kind, w_um, l_um, finger_um=5.0):
    """Wide devices are split into fingers of at most 5 um (the models hold up to 10 um)."""
    fingers = max(1, int(np.ceil(w_um / finger_um - 1e-9)))
    return (f"x{name} {d} {g} {s} {b} sg13_lv_{kind} w={w_um:g}u l={l_um:g}u ng={fingers} "
            + diffusion(w_um, fingers))


def header(title, corner, vdd, temp):
    mos, passive = corner
    models = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models"
    return [title,
            f".lib {models}/cornerMOSlv.lib {mos}",
            f".lib {models}/cornerRES.lib res_{passive}",
            f".lib {models}/cornerCAP.lib cap_{passive}",
            f".temp {temp}",
            ".option method=gear reltol=1e-4",
            f"vdd vdd 0 {vdd}"]


def control(sweep, data, columns):
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
            sweep, f"wrdata {data} " + " ".join(columns), ".endc", ".end"]


def gm_id_deck(section, vdd, temp, data):
    """NMOS: source and bulk at 0, gate at vgs. PMOS: source and bulk at vdd, gate at vdd - vgs.
    Each device has its own drain source, at vdd/2 and at vdd/2 + 10 mV."""
    lines = header("gm/ID sweep", (section, "typ"), vdd, temp)
    lines.append("vgs gn 0 0")
    lines.append("egp vdd gp gn 0 1")
    vds = [vdd / 2, vdd / 2 + VDS_STEP]
    columns = []
    for kind in ("nmos", "pmos"):
        for i, l_um in enumerate(LENGTHS_UM):
            for j, v in enumerate(vds):
                tag = f"{kind[0]}{i}{j}"
                if kind == "nmos":
                    lines.append(f"vd{tag} d{tag} 0 {v:.4f}")
                    lines.append(mosfet(tag, f"d{tag}", "gn", "0", "0", kind, WIDTH_UM, l_um))
                else:
                    lines.append(f"vd{tag} vdd d{tag} {v:.4f}")
                    lines.append(mosfet(tag, f"d{tag}", "gp", "vdd", "vdd", kind, WIDTH_UM, l_um))
                columns.append(f"vd{tag}#branch")
    lines += control(f"dc vgs 0 {vdd:.4f} {VGS_STEP}", data, columns)
    return "\n".join(lines) + "\n"


def switch_deck(switches, data):
    """Each switch carries vc: one side at vc - dV/2, the other at vc + dV/2 through its own source.
    A switch is a dict with its kind and its nmos and pmos devices (a size text each, or None)."""
    mos, passive, vdd, temp = SWITCH_CORNER
    lines = header("switch on-resistance", (mos, passive), vdd, temp)
    lines.append("vc c 0 0")
    lines.append(f"vlow c low {SWITCH_DV / 2}")
    lines.append(f"vhigh high c {SWITCH_DV / 2}")
    lines.append(f"vboot boot low {BOOT_VGS_FRACTION * vdd:.4f}")
    columns = []
    for index, switch in enumerate(switches):
        node = f"s{index}"
        lines.append(f"vs{index} high {node} 0")
        nmos_gate = "boot" if switch["kind"] in ("nmos_boot", "tg_boot") else "vdd"
        if switch["nmos"] is not None:
            lines.append(f"xn{index} {node} {nmos_gate} low 0 sg13_lv_nmos {switch['nmos']['text']}")
        if switch["pmos"] is not None:
            lines.append(f"xp{index} {node} 0 low vdd sg13_lv_pmos {switch['pmos']['text']}")
        columns.append(f"vs{index}#branch")
    lines += control(f"dc vc {SWITCH_DV:.4f} {vdd - SWITCH_DV:.4f} {SWITCH_STEP}", data, columns)
    return "\n".join(lines) + "\n"


def pair_deck(corner, data):
    """The residue pair with its bias and ladder; gates at vcmi +- vd/2 through 100 ohm."""
    mos, passive, vdd, temp = CORNERS[corner]
    lines = header(f"residue pair dc sweep, {corner}", (mos, passive), vdd, temp)
    lines += [f".include {CELLS / cell}.spice" for cell in ("apura_ladder", "apura_bias", "apura_respair")]
    lines += [f"vrefp_source vrefp_drive 0 {VREFP}",
              f"rrefp vrefp_drive vrefp {REFERENCE_OHM}",
              f"vrefm_source vrefm_drive 0 {VREFM}",
              f"rrefm vrefm_drive vrefm {REFERENCE_OHM}",
              "xladder vrefp vrefm t65 t70 t75 0 apura_ladder",
              "xbias vdd 0 vbn vbp vcmi apura_bias",
              "xpair vdd 0 gp gm outp outm vcmi t70 vbn 0 vdd apura_respair",
              "vdiff diff 0 0",
              "egp gp_drive vcmi diff 0 0.5",
              "egm gm_drive vcmi diff 0 -0.5",
              f"rgp gp_drive gp {PAIR_DRIVE_OHM}",
              f"rgm gm_drive gm {PAIR_DRIVE_OHM}"]
    start, stop, step = PAIR_SWEEP
    probes = ["v(outp)", "v(outm)", "v(vcmi)", "v(t70)", "v(xpair.sp)"] + [PAIR_CURRENT.format(d) for d in ("xmp", "xmcp")]
    lines += control(f"save {' '.join(probes)}\ndc vdiff {start} {stop} {step}", data, probes)
    return "\n".join(lines) + "\n"


def run_ngspice(folder, name, deck, rows):
    """Run one deck; the data must have the expected number of rows and no missing value."""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    data = folder / f"{name}.dat"
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    problem = None
    if result.returncode != 0:
        problem = f"ngspice returned {result.returncode}"
    elif not data.exists():
        problem = "no data written"
    else:
        table = np.loadtxt(data, skiprows=1, ndmin=2)
        if table.shape[0] != rows:
            problem = f"the sweep gave {table.shape[0]} of {rows} points"
        elif not np.all(np.isfinite(table)):
            problem = "missing values in the data"
    if problem:
        sys.stderr.write(result.stdout[-3000:] + result.stderr[-3000:])
        raise Failure(f"ngspice failed on {name}: {problem} (deck and log in {folder})")
    return table


def points(start, stop, step):
    return int(round((stop - start) / step)) + 1


# ---------------------------------------------------------------- tables

def gm_id_tables(folder, corner, out):
    section, _, vdd, temp = CORNERS[corner]
    table = run_ngspice(folder, f"gmid_{corner}", gm_id_deck(section, vdd, temp, f"gmid_{corner}.dat"),
                        points(0, vdd, VGS_STEP))
    vgs = table[:, 0]
    rows = []
    for k, kind in enumerate(("nmos", "pmos")):
        for i, l_um in enumerate(LENGTHS_UM):
            column = 1 + 2 * (len(LENGTHS_UM) * k + i)
            id0 = np.abs(table[:, column])           # at |Vds| = vdd/2
            id1 = np.abs(table[:, column + 1])       # at |Vds| = vdd/2 + 10 mV
            gm = np.gradient(id0, vgs)
            gds = (id1 - id0) / VDS_STEP
            valid = id0 > 1e-12
            density = id0 / WIDTH_UM                  # A per um of width
            gm_id = np.where(valid, gm / np.maximum(id0, 1e-30), np.nan)
            gm_ro = np.where(valid, gm / np.maximum(gds, 1e-30), np.nan)
            np.savetxt(out / f"gmid_{corner}_{kind}_l{l_um:g}.csv",
                       np.column_stack([vgs, density * 1e6, gm_id, gm_ro]), delimiter=",",
                       header="vgs_v,id_per_w_ua_per_um,gm_id_per_v,gm_ro", comments="", fmt="%.6g")
            # gm/ID falls monotonically with density above weak inversion; interpolate on log density
            rising = valid & (density > 1e-10)
            log_density = np.log10(density[rising])
            for target in DENSITIES_UA_PER_UM:
                x = np.log10(target * 1e-6)
                if x < log_density[0] or x > log_density[-1]:
                    rows.append((corner, kind, l_um, target, np.nan, np.nan, np.nan))
                    continue
                rows.append((corner, kind, l_um, target,
                             np.interp(x, log_density, gm_id[rising]),
                             np.interp(x, log_density, vgs[rising]),
                             np.interp(x, log_density, gm_ro[rising])))
    return rows


def per_um_switch(kind):
    """A switch of 1 um wide devices at minimum length: its Ron in ohm is Ron*W in ohm*um."""
    nmos = None if kind == "pmos" else {"w_um": 1.0, "text": f"w=1u l={L_MIN_UM:g}u ng=1 " + diffusion(1.0)}
    pmos = None if kind.startswith("nmos") else {"w_um": 1.0, "text": f"w=1u l={L_MIN_UM:g}u ng=1 " + diffusion(1.0)}
    return {"name": kind, "kind": kind, "where": "1 um", "nmos": nmos, "pmos": pmos, "low": None, "high": None}


def switch_tables(folder, switches, out):
    vdd = SWITCH_CORNER[2]
    per_um = [per_um_switch(kind) for kind in SWITCH_KINDS]
    everything = per_um + switches
    table = run_ngspice(folder, "switches", switch_deck(everything, "switches.dat"),
                        points(SWITCH_DV, vdd - SWITCH_DV, SWITCH_STEP))
    vc = table[:, 0]
    ron = SWITCH_DV / np.maximum(np.abs(table[:, 1:]), 1e-30)
    np.savetxt(out / "switch_ron_ss_m40c_1v03.csv", np.column_stack([vc, ron]), delimiter=",",
               header="carried_v," + ",".join(s["name"] for s in everything), comments="", fmt="%.6g")
    for j, switch in enumerate(everything):
        switch["at"] = [float(np.interp(v, vc, ron[:, j])) for v in SWITCH_VOLTAGES]
        if switch["low"] is not None:
            inside = (vc >= switch["low"] - 1e-9) & (vc <= switch["high"] + 1e-9)
            carried = ron[inside, j].tolist() + [float(np.interp(v, vc, ron[:, j]))
                                                 for v in (switch["low"], switch["high"])]
            switch["worst"] = max(carried)
    return per_um, switches


def pair_table(folder, corner, out):
    vdd = CORNERS[corner][2]
    table = run_ngspice(folder, f"pair_{corner}", pair_deck(corner, f"pair_{corner}.dat"), points(*PAIR_SWEEP))
    vd, outp, outm, vcmi, vcmo, tail, pair, sink = table.T
    np.savetxt(out / f"pair_dc_{corner}.csv", table, delimiter=",",
               header="vd_v,outp_v,outm_v,vcmi_v,vcmo_v,tail_vds_p_v,pair_id_p_a,sink_id_p_a",
               comments="", fmt="%.6g")
    slope = np.gradient(outp - outm, vd)
    for v in (0.0, -PAIR_SLOPE_AT, PAIR_SLOPE_AT):
        if not np.any(np.abs(vd - v) < 1e-9) or not 0 < np.argmin(np.abs(vd - v)) < len(vd) - 1:
            raise Failure(f"pair {corner}: no inner sweep point at {v:g} V")

    def at(values, v):
        return float(values[np.argmin(np.abs(vd - v))])

    gain = at(slope, 0.0)
    if gain == 0.0:
        raise Failure(f"pair {corner}: zero slope at vd = 0")
    ratio = min(at(slope, PAIR_SLOPE_AT), at(slope, -PAIR_SLOPE_AT)) / gain
    v_vcmi = at(vcmi, 0.0)
    if not 0.3 < v_vcmi < vdd - 0.1:
        raise Failure(f"pair {corner}: vcmi = {v_vcmi:.3f} V, the bias did not start")
    drop = vdd - at(outp, 0.0)
    i_pair, i_sink = at(pair, 0.0), at(sink, 0.0)
    if i_pair <= 0 or i_sink < 0:
        raise Failure(f"pair {corner}: pair current {i_pair:.3g} A, sink current {i_sink:.3g} A")
    return {"corner": corner, "vdd": vdd, "gain": abs(gain), "inverting": gain < 0, "ratio": ratio,
            "drop": drop, "cm": (at(outp, 0.0) + at(outm, 0.0)) / 2,
            "vcmi": v_vcmi, "vcmo": at(vcmo, 0.0), "tail": at(tail, 0.0), "i_pair": i_pair, "i_sink": i_sink,
            "pair_drop": drop * i_pair / (i_pair + i_sink)}


# ---------------------------------------------------------------- printing

def ohm(value, width=8):
    """Ron for the printed tables: above 1 Mohm shown as off, above the limit marked with '*'."""
    if value is None or not np.isfinite(value):
        return f"{'-':>{width}} "
    if value > 1e6:
        return f"{'off':>{width}}*"
    return f"{value:{width}.0f}" + ("*" if value > SWITCH_LIMIT_OHM else " ")


def parse_switch(text):
    parts = text.split(":")
    if len(parts) not in (3, 4) or parts[1] not in SWITCH_KINDS:
        raise argparse.ArgumentTypeError(
            f"expected NAME:KIND:WN[:WP] with KIND one of {', '.join(SWITCH_KINDS)}")
    name, kind = parts[0], parts[1]
    widths = [float(p) for p in parts[2:]]
    if kind == "pmos":
        wn, wp = 0.0, widths[-1]
    elif kind in ("nmos", "nmos_boot"):
        wn, wp = widths[0], 0.0
    else:
        wn, wp = widths[0], widths[1] if len(widths) > 1 else widths[0]

    def device(w_um):
        if w_um <= 0:
            return None
        fingers = max(1, int(np.ceil(w_um / 5.0 - 1e-9)))
        return {"w_um": w_um, "text": f"w={w_um:g}u l={L_MIN_UM:g}u ng={fingers} " + diffusion(w_um, fingers)}

    return {"name": name, "kind": kind, "where": "--switch", "nmos": device(wn), "pmos": device(wp),
            "low": min(SWITCH_VOLTAGES), "high": max(SWITCH_VOLTAGES)}


def print_switches(per_um, switches, notes, out):
    mos, _, vdd, temp = SWITCH_CORNER
    volts = "".join(f"{f'{v:g} V':>9}" for v in SWITCH_VOLTAGES)
    print(f"switch on-resistance at {mos[4:]}, {temp} C, vdd = {vdd} V; "
          f"bootstrapped NMOS at Vgs = {BOOT_VGS_FRACTION} vdd = {BOOT_VGS_FRACTION * vdd:.3f} V")
    print(f"{'per um of width (ohm*um)':24} {'kind':9}{volts}")
    for switch in per_um:
        print(f"{switch['name']:24} {switch['kind']:9}" + "".join(ohm(r) for r in switch["at"]))
    print()
    print(f"{'switch (ohm)':12} {'kind':8} {'WN/um':>5} {'WP/um':>5}{volts} {'carries V':>10} {'worst':>8}  check")
    flagged = []
    for switch in switches:
        wn = switch["nmos"]["w_um"] if switch["nmos"] else 0.0
        wp = switch["pmos"]["w_um"] if switch["pmos"] else 0.0
        span = (f"{switch['low']:g}" if switch["low"] == switch["high"]
                else f"{switch['low']:g}-{switch['high']:g}")
        over = switch["worst"] > SWITCH_LIMIT_OHM
        if over:
            flagged.append(switch["name"])
        print(f"{switch['name']:12} {switch['kind']:8} {wn:5.1f} {wp:5.1f}" + "".join(ohm(r) for r in switch["at"])
              + f" {span:>10}" + ohm(switch["worst"]) + ("  OVER 0.5 kohm" if over else "  ok"))
    print("sizes from:" + "".join(f"\n  {s['name']:12} {s['where']}" for s in switches))
    print("worst: largest Ron over the carried voltages (5 mV steps); "
          "*: above 0.5 kohm; off: above 1 Mohm")
    for note in notes:
        print("note: " + note)
    print("switches over 0.5 kohm where they carry: " + (", ".join(flagged) if flagged else "none"))
    with open(out / "switch_table.csv", "w") as f:
        f.write("switch,kind,where,wn_um,wp_um," + ",".join(f"ron_{v:g}v_ohm" for v in SWITCH_VOLTAGES)
                + ",carried_low_v,carried_high_v,worst_carried_ohm,over_limit\n")
        for switch in switches:
            wn = switch["nmos"]["w_um"] if switch["nmos"] else 0.0
            wp = switch["pmos"]["w_um"] if switch["pmos"] else 0.0
            f.write(f"{switch['name']},{switch['kind']},{switch['where']},{wn:g},{wp:g},"
                    + ",".join(f"{r:.6g}" for r in switch["at"])
                    + f",{switch['low']:g},{switch['high']:g},{switch['worst']:.6g},"
                    + f"{int(switch['worst'] > SWITCH_LIMIT_OHM)}\n")


def print_pair(rows, out):
    print(f"residue pair, dc sweep of vd = v(gp) - v(gm) around vcmi "
          f"({PAIR_SWEEP[0]:g} to {PAIR_SWEEP[1]:g} V, {PAIR_SWEEP[2] * 1e3:g} mV steps); figures at vd = 0")
    print(f"{'corner':7} {'vdd':>5} {'Gpair':>6} {'sign':>4} {f'slope':>6} {'load drop':>9} {'out cm':>6} "
          f"{'vcmi':>6} {'vcmo':>6} {'pair':>5} {'sink':>5} {'pair':>5} {'tail':>5}  check")
    print(f"{'':7} {'V':>5} {'':>6} {'':>4} {f'{PAIR_SLOPE_AT:g}/0':>6} {'incl sink':>9} {'V':>6} "
          f"{'V':>6} {'V':>6} {'uA':>5} {'uA':>5} {'drop':>5} {'Vds':>5}")
    for row in rows:
        problems = []
        if not row["inverting"]:
            problems.append("NOT INVERTING")
        if row["ratio"] < PAIR_SLOPE_MIN:
            problems.append(f"SLOPE UNDER {PAIR_SLOPE_MIN:g}")
        print(f"{row['corner']:7} {row['vdd']:5.2f} {row['gain']:6.3f} {'neg' if row['inverting'] else 'POS':>4} "
              f"{row['ratio']:6.3f} {row['drop']:9.3f} {row['cm']:6.3f} {row['vcmi']:6.3f} {row['vcmo']:6.3f} "
              f"{row['i_pair'] * 1e6:5.1f} {row['i_sink'] * 1e6:5.1f} {row['pair_drop']:5.3f} {row['tail']:5.3f}  "
              + (", ".join(problems) if problems else "ok"))
    print(f"Gpair: |d(outp - outm)/d(vd)|, negative as outp is the drain of the gp device; "
          f"slope {PAIR_SLOPE_AT:g}/0: the lower of vd = +-{PAIR_SLOPE_AT:g} V over vd = 0, at least "
          f"{PAIR_SLOPE_MIN:g};\nload drop incl sink: vdd - v(outp); pair, sink: drain currents of xmp and xmcp; "
          "pair drop: the load drop times the pair's share of the load current; tail Vds: v(sp)")
    with open(out / "pair_table.csv", "w") as f:
        f.write("corner,vdd_v,gpair,inverting,slope_ratio,load_drop_incl_sink_v,out_cm_v,vcmi_v,vcmo_v,"
                "pair_id_a,sink_id_a,pair_drop_v,tail_vds_v\n")
        for row in rows:
            f.write(f"{row['corner']},{row['vdd']:g},{row['gain']:.6g},{int(row['inverting'])},{row['ratio']:.6g},"
                    f"{row['drop']:.6g},{row['cm']:.6g},{row['vcmi']:.6g},{row['vcmo']:.6g},"
                    f"{row['i_pair']:.6g},{row['i_sink']:.6g},{row['pair_drop']:.6g},{row['tail']:.6g}\n")


def main():
    parser = argparse.ArgumentParser(
        description=__doc__.split("\n\n")[0],
        epilog=__doc__.split("\n\n", 1)[1], formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", default="build/tables", help="folder for the CSV tables (default build/tables)")
    parser.add_argument("--switch", action="append", type=parse_switch, default=[], metavar="NAME:KIND:WN[:WP]",
                        help="a trial switch to add to the table, widths in um at L = 0.13 um (WN only for nmos "
                             "kinds, WP only for pmos), checked from 0.45 to 0.95 V; may be repeated")
    parser.add_argument("--only", choices=["switches", "pair", "gmid"], help="one table")
    parser.add_argument("--corners", default=",".join(CORNERS), help="pair and gm/ID corners, with commas")
    parser.add_argument("--work", help="folder for the decks and logs (default: a temporary folder)")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    os.environ["PDK"] = "ihp-sg13g2"
    corners = args.corners.split(",")
    for corner in corners:
        if corner not in CORNERS:
            raise SystemExit(f"unknown corner {corner}; corners: {', '.join(CORNERS)}")
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    spiceinit = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not spiceinit.exists():
        raise SystemExit(f"{spiceinit} not found; PDK_ROOT must hold ihp-sg13g2")
    tables = [args.only] if args.only else ["switches", "pair"]

    with tempfile.TemporaryDirectory(prefix="sizing_") as tmp:
        folder = pathlib.Path(args.work or tmp)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copy(spiceinit, folder / ".spiceinit")
        try:
            if "switches" in tables:
                switches = [switch_from_cells(*entry) for entry in SIGNAL_SWITCHES]
                notes = vrefp_switch_notes(next(s for s in switches if s["name"] == "bank_vrefp")["pmos"])
                per_um, switches = switch_tables(folder, switches + args.switch, out)
                print_switches(per_um, switches, notes, out)
                print()

            if "pair" in tables:
                print_pair([pair_table(folder, corner, out) for corner in corners], out)
                print()

            if "gmid" in tables:
                print(f"gm/ID at |Vds| = vdd/2, W = {WIDTH_UM:g} um, source on bulk")
                print(f"{'corner':7} {'type':4} {'L/um':>5} {'ID/W uA/um':>10} {'gm/ID 1/V':>9} "
                      f"{'Vgs V':>7} {'gm*ro':>7}")
                for corner in corners:
                    for corner_, kind, l_um, density, gm_id, vgs, gm_ro in gm_id_tables(folder, corner, out):
                        if np.isnan(gm_id):
                            print(f"{corner_:7} {kind:4} {l_um:5.2f} {density:10.2f} {'out of range':>25}")
                        else:
                            print(f"{corner_:7} {kind:4} {l_um:5.2f} {density:10.2f} {gm_id:9.2f} "
                                  f"{vgs:7.3f} {gm_ro:7.1f}")
                print()
        except Failure as failure:
            if not args.work:
                # keep the decks of a failed run
                kept = out / "failed_run"
                shutil.rmtree(kept, ignore_errors=True)
                shutil.copytree(folder, kept)
                raise SystemExit(f"error: {str(failure).replace(str(folder), str(kept))}")
            raise SystemExit(f"error: {failure}")
    print(f"tables in {out}/")


if __name__ == "__main__":
    main()
