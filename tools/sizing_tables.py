#!/usr/bin/env python3
"""Sizing tables"""

import argparse
import csv
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = {"tt": (0.7, 25), "ss": (0.665, 125), "ff": (0.735, -40)}
DEVICES = ["nmos_rvt", "pmos_rvt", "nmos_lvt", "pmos_lvt", "nmos_slvt", "pmos_slvt"]
LENGTHS = [21e-9, 42e-9]
FINS = 2


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7/models/ngspice/7nm_TT.pm").exists():
        sys.exit("sizing_tables: PDK_ROOT does not hold the asap7 kit")
    return root


def spice_environment(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\n"
        f"osdi {pdk_root()}/asap7/models/osdi/bsimcmg.osdi\n")
    return dict(os.environ, SPICE_USERINIT_DIR=str(folder))


def run(deck, folder, name):
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True,
                          env=spice_environment(folder / "init"), timeout=600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or "Error" in log.replace("Error on line", "") and "rror:" in log:
        sys.exit(f"sizing_tables: ngspice failed on {name}, see {folder / name}.log")
    return log


def read_columns(path):
    rows = np.loadtxt(path)
    if rows.ndim != 2 or rows.shape[0] < 10:
        sys.exit(f"sizing_tables: {path} holds no sweep")
    return rows


def device_table(device, corner, length, folder):
    vdd, temp = CORNERS[corner]
    sign = -1 if device.startswith("p") else 1
    name = f"{device}_{corner}_{round(length * 1e9)}n"
    data = folder / f"{name}.dat"

    # Sweep the gate at half the supply on the drain
    deck = f"""* gm/ID sweep {name}
.include {pdk_root()}/asap7/models/ngspice/7nm_{corner.upper()}.pm
.temp {temp}
Nm1 d g 0 0 {device} l={length} nfin={FINS}
vd d 0 {sign * vdd / 2}
vg g 0 0
.control
save @nm1[ids] @nm1[gm] @nm1[gds] @nm1[cgg]
dc vg 0 {sign * vdd} {sign * 0.005}
wrdata {data} @nm1[ids] @nm1[gm] @nm1[gds] @nm1[cgg]
.endc
.end
"""
    run(deck, folder, name)
    rows = read_columns(data)
    vgs, ids, gm, gds, cgg = abs(rows[:, 0]), abs(rows[:, 1]), abs(rows[:, 3]), abs(rows[:, 5]), abs(rows[:, 7])
    keep = ids > 1e-10
    return [{"device": device, "corner": corner, "length_nm": round(length * 1e9), "vgs": f"{v:.3f}",
             "id_per_fin_ua": f"{i / FINS * 1e6:.4g}", "gm_over_id": f"{g / i:.4g}",
             "ft_ghz": f"{g / (2 * np.pi * c) / 1e9:.4g}", "gds_over_id": f"{d / i:.4g}",
             "cgg_per_fin_af": f"{c / FINS * 1e18:.4g}"}
            for v, i, g, d, c in zip(vgs[keep], ids[keep], gm[keep], gds[keep], cgg[keep])]


def delay_table(corner, folder):
    vdd, temp = CORNERS[corner]
    rows = []
    for fins in (1, 2, 3, 4, 6, 8):
        name = f"inverter_{corner}_{fins}"

        # Drive a chain of equal inverters, fanout of four
        deck = f"""* inverter delay {name}
.include {pdk_root()}/asap7/models/ngspice/7nm_{corner.upper()}.pm
.temp {temp}
.subckt inv a y vdd n=1
Nn y a 0 0 nmos_rvt l=21n nfin={{n}}
Np y a vdd vdd pmos_rvt l=21n nfin={{n}}
.ends
vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 100p 10p 10p 200p 400p)
x1 in a vdd inv n={fins}
x2 a b vdd inv n={fins}
x3 b c vdd inv n={4 * fins}
x4 c d vdd inv n={16 * fins}
ca a 0 0.15f
cb b 0 0.15f
cc c 0 0.15f
.tran 0.2p 800p
.meas tran tphl trig v(a) val={vdd / 2} rise=1 targ v(b) val={vdd / 2} fall=1
.meas tran tplh trig v(a) val={vdd / 2} fall=2 targ v(b) val={vdd / 2} rise=2
.end
"""
        log = run(deck, folder, name)
        values = {}
        for line in log.splitlines():
            parts = line.replace("=", " = ").split()
            if len(parts) >= 3 and parts[1] == "=" and parts[0] in ("tphl", "tplh"):
                values[parts[0]] = float(parts[2])
        if set(values) != {"tphl", "tplh"}:
            sys.exit(f"sizing_tables: no delay measured in {name}")
        rows.append({"corner": corner, "fins": fins, "fo4_fall_ps": f"{values['tphl'] * 1e12:.3f}",
                     "fo4_rise_ps": f"{values['tplh'] * 1e12:.3f}"})
    return rows


def write(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"sizing_tables: wrote {path} ({len(rows)} rows)")


def main():
    parser = argparse.ArgumentParser(description="gm/ID and inverter delay tables for the kit")
    parser.add_argument("--out", default=str(ROOT / "build" / "tables"))
    args = parser.parse_args()
    out = Path(args.out)
    work = out / "runs"
    work.mkdir(parents=True, exist_ok=True)

    # Sweep every device at every corner
    rows = []
    for corner in CORNERS:
        for device in DEVICES:
            for length in LENGTHS:
                print(f"sizing_tables: {device} at {corner}, L = {length * 1e9:.0f} nm", flush=True)
                rows += device_table(device, corner, length, work)
    write(out / "gmid.csv", rows)

    # Time the fanout-of-four inverter
    delays = []
    for corner in CORNERS:
        print(f"sizing_tables: inverter delays at {corner}", flush=True)
        delays += delay_table(corner, work)
    write(out / "delay.csv", delays)


if __name__ == "__main__":
    main()
