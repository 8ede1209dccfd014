import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from laiquad.measure import MeasureError, crossings, read_table

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
RUN = TABLES / "run"

LENGTHS_UM = (0.13, 0.25, 0.5, 1, 2, 4)
WIDTH_UM = 1
VDS = 0.6
VGS_STEP = 0.01
VGS_POINTS = 121
CGG_FREQUENCY = 1e6

VDD = 1.2
INVERTER_WN_UM = 1
INVERTER_WP_UM = 2
INVERTER_L_UM = 0.13
LOADS_FF = (5, 10, 20, 30, 50, 75, 100, 150, 200)
INVERTER_PERIOD = 4e-9


def pdk_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("tables: PDK_ROOT is not set")
    ngspice = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    osdi = sorted((ngspice / "osdi").glob("*.osdi"))
    if not osdi:
        raise SystemExit(f"tables: no osdi files under {ngspice / 'osdi'}")
    return ngspice / "models", osdi


def write_spiceinit(osdi):
    lines = ["set num_threads=1"] + [f"osdi {path}" for path in osdi]
    (RUN / ".spiceinit").write_text("\n".join(lines) + "\n")


def run_deck(name, text):
    deck = RUN / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=RUN, capture_output=True, text=True, timeout=600
    )
    (RUN / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"tables: ngspice failed on {deck}, see {name}.log")


def operating_names(device):
    return [
        f"@n.xm{index}.nsg13_lv_{device}[{quantity}]"
        for index in range(1, len(LENGTHS_UM) + 1)
        for quantity in ("ids", "gm", "gds")
    ]


def device_deck(models, device):
    sign = 1 if device == "nmos" else -1
    lines = [
        f"sg13_lv_{device} dc and gate capacitance, vds {VDS} V",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        f"vd d 0 {sign * VDS}",
        "vg g 0 dc 0 ac 1",
    ]
    for index, length in enumerate(LENGTHS_UM, start=1):
        lines.append(f"vg{index} g g{index} 0")
        lines.append(f"xm{index} d g{index} 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1")

    operating = operating_names(device)
    probes = [f"i(vg{index})" for index in range(1, len(LENGTHS_UM) + 1)]
    vgs_stop = sign * VGS_STEP * (VGS_POINTS - 1)
    vgs_list = " ".join(f"{sign * VGS_STEP * step:.3f}" for step in range(VGS_POINTS))
    # the model's own cgg leaves out the overlap and fringe charge, so cgg is taken from the gate current of an ac run
    capacitances = [
        f"let c{index} = imag(i(vg{index}))/(2*pi*{CGG_FREQUENCY:g})"
        for index in range(1, len(LENGTHS_UM) + 1)
    ]
    echoed = " ".join(f"$&c{index}" for index in range(1, len(LENGTHS_UM) + 1))

    lines += [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save " + " ".join(operating),
        f"dc vg 0 {vgs_stop:.3f} {sign * VGS_STEP:.3f}",
        f"wrdata {device}_dc.txt " + " ".join(operating),
        "destroy all",
        "save " + " ".join(probes),
        f"foreach vgs {vgs_list}",
        "alter vg dc = $vgs",
        f"ac lin 1 {CGG_FREQUENCY:g} {CGG_FREQUENCY:g}",
        *capacitances,
        f'echo "$vgs {echoed}" >> {device}_cgg.txt',
        "destroy all",
        "end",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def device_table(models, device):
    run_deck(device, device_deck(models, device))
    instance = f"nsg13_lv_{device}"
    count = len(LENGTHS_UM)

    dc = read_table(RUN / f"{device}_dc.txt", ["v-sweep"] + operating_names(device))
    vgs = np.abs(dc["v-sweep"])

    path = RUN / f"{device}_cgg.txt"
    try:
        cgg = np.array([line.split() for line in path.read_text().splitlines()], dtype=float)
    except (OSError, ValueError) as error:
        raise SystemExit(f"tables: {path}: {error}")
    if cgg.shape != (VGS_POINTS, count + 1) or not np.allclose(np.abs(cgg[:, 0]), vgs):
        raise SystemExit(f"tables: {path} does not match the dc sweep")

    rows = []
    for index, length in enumerate(LENGTHS_UM, start=1):
        current = np.abs(dc[f"@n.xm{index}.{instance}[ids]"])
        gm = np.abs(dc[f"@n.xm{index}.{instance}[gm]"])
        gds = np.abs(dc[f"@n.xm{index}.{instance}[gds]"])
        capacitance = cgg[:, index]
        if np.any(current <= 0) or np.any(capacitance <= 0):
            raise SystemExit(f"tables: {device} at L {length} um has a non-positive current or cgg")
        ft = gm / (2 * math.pi * capacitance)
        for row in zip(vgs, current / WIDTH_UM, gm / current, ft, gds / current):
            rows.append((length, *row))
    return rows


def inverter_deck(models):
    edge = 20e-12
    lines = [
        f"inverter delay, wn {INVERTER_WN_UM} um, wp {INVERTER_WP_UM} um, l {INVERTER_L_UM} um",
        f".lib {models / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27",
        f"vdd vdd 0 {VDD}",
        f"vin in 0 pulse(0 {VDD} 200p {edge:g} {edge:g} {INVERTER_PERIOD / 2 - edge:g} {INVERTER_PERIOD:g})",
        "* shaping stage so the tested input has a real edge",
        f"xns a in 0 0 sg13_lv_nmos w={INVERTER_WN_UM}u l={INVERTER_L_UM}u ng=1",
        f"xps a in vdd vdd sg13_lv_pmos w={INVERTER_WP_UM}u l={INVERTER_L_UM}u ng=1",
        "* tested stage",
        f"xn y a 0 0 sg13_lv_nmos w={INVERTER_WN_UM}u l={INVERTER_L_UM}u ng=1",
        f"xp y a vdd vdd sg13_lv_pmos w={INVERTER_WP_UM}u l={INVERTER_L_UM}u ng=1",
        f"cl y 0 {LOADS_FF[0]}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(a) v(y)",
    ]
    for load in LOADS_FF:
        lines += [
            f"alter cl = {load}e-15",
            f"tran 1p {1.5 * INVERTER_PERIOD:g}",
            f"wrdata inverter_{load}ff.txt v(a) v(y)",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def inverter_table(models):
    run_deck("inverter", inverter_deck(models))
    rows = []
    for load in LOADS_FF:
        record = read_table(RUN / f"inverter_{load}ff.txt", ["time", "v(a)", "v(y)"])
        t = record["time"]
        middle = VDD / 2
        input_rise = crossings(t, record["v(a)"] - middle, rising=True)
        input_fall = crossings(t, record["v(a)"] - middle, rising=False)
        output_rise = crossings(t, record["v(y)"] - middle, rising=True)
        output_fall = crossings(t, record["v(y)"] - middle, rising=False)
        if not (len(input_rise) and len(input_fall)):
            raise SystemExit(f"tables: inverter input at {load} fF did not switch both ways")
        fall_delay = first_after(input_rise[0], output_fall, load)
        rise_delay = first_after(input_fall[0], output_rise, load)
        rows.append((load, fall_delay * 1e12, rise_delay * 1e12, (fall_delay + rise_delay) / 2 * 1e12))
    return rows


def first_after(start, edges, load):
    later = edges[edges > start]
    if len(later) == 0:
        raise SystemExit(f"tables: inverter output at {load} fF did not follow its input")
    return later[0] - start


def write_csv(path, columns, rows):
    lines = [",".join(columns)]
    lines += [",".join(f"{value:.6g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def main():
    models, osdi = pdk_models()
    RUN.mkdir(parents=True, exist_ok=True)
    for stale in RUN.glob("*.txt"):
        stale.unlink()
    write_spiceinit(osdi)

    columns = ("l_um", "vgs", "id_per_w", "gm_id", "ft_hz", "gds_id")
    try:
        for device in ("nmos", "pmos"):
            write_csv(TABLES / f"{device}.csv", columns, device_table(models, device))
        inverter = inverter_table(models)
    except MeasureError as error:
        raise SystemExit(f"tables: {error}")
    write_csv(TABLES / "inverter.csv", ("c_load_ff", "tphl_ps", "tplh_ps", "tpd_ps"), inverter)

    print(
        f"tables: nmos.csv and pmos.csv ({len(LENGTHS_UM)} L x {VGS_POINTS} VGS, W {WIDTH_UM} um, "
        f"|VDS| {VDS} V, tt 27 C), inverter.csv (tpd {inverter[0][3]:.0f} ps at {LOADS_FF[0]} fF "
        f"to {inverter[-1][3]:.0f} ps at {LOADS_FF[-1]} fF) in {TABLES.relative_to(ROOT)}"
    )


if __name__ == "__main__":
    sys.exit(main())
