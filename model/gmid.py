"""sg13_lv gm/ID tables from ngspice sweeps."""

import argparse
import concurrent.futures
import json
import os
import subprocess
import sys
import tempfile

import numpy as np

DEVICES = ("nmos", "pmos")
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40, 27, 125)
LENGTHS_UM = (0.13, 0.25, 0.5, 1.0, 2.0)
WIDTH_UM = 10.0
VDS = 0.3
VDS_OFF = 1.32
VGS_STEP = 0.005
VGS_MAX = 1.2
PARAMETERS = ("ids", "gm", "gds", "cgg", "gmb", "css", "cgsol", "cgdol")


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("gmid: PDK_ROOT is not set")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice", *parts)
    if not os.path.exists(path):
        raise SystemExit(f"gmid: {path} is missing")
    return path


def deck(device, process, temperature, length):
    sign = 1 if device == "nmos" else -1
    instance = f"@n.xm.nsg13_lv_{device}"
    vectors = " ".join(f"{instance}[{name}]" for name in PARAMETERS)
    # the source is at 0 and the body at the source, so a pmos sees negative vgs and vds
    return f"""gm/id sweep {device} {process} {temperature} C L = {length} um
.control
pre_osdi {kit_path("osdi", "psp103.osdi")}
.endc
.lib {kit_path("models", "cornerMOSlv.lib")} mos_{process}
.temp {temperature}
vd d 0 {sign * VDS}
vg g 0 0
xm d g 0 0 sg13_lv_{device} w={WIDTH_UM}u l={length}u ng=1
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {vectors}
dc vg 0 {sign * VGS_MAX} {sign * VGS_STEP}
wrdata sweep.txt {vectors}
alter vd dc = {sign * VDS_OFF}
op
wrdata off.txt {instance}[ids]
.endc
.end
"""


def read_columns(path, count):
    with open(path) as handle:
        rows = [line.split() for line in handle if line.strip()][1:]
    data = np.array([[float(word) for word in row] for row in rows])
    if data.ndim != 2 or data.shape[1] != count + 1 or len(data) == 0:
        raise RuntimeError(f"{path}: unexpected shape {data.shape}")
    return data


def sweep(point):
    device, process, temperature, length = point
    with tempfile.TemporaryDirectory(prefix="gmid.") as folder:
        with open(os.path.join(folder, "sweep.sp"), "w") as handle:
            handle.write(deck(device, process, temperature, length))
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                                timeout=300)
        if result.returncode != 0 or not os.path.exists(os.path.join(folder, "off.txt")):
            raise RuntimeError(f"ngspice failed for {point}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        data = read_columns(os.path.join(folder, "sweep.txt"), len(PARAMETERS))
        off = read_columns(os.path.join(folder, "off.txt"), 1)

    vgs = np.abs(data[:, 0])
    ids, gm, gds, cgg, gmb, css, cgsol, cgdol = (np.abs(data[:, k + 1]) for k in range(len(PARAMETERS)))
    # below a few pA the ratios are noise
    keep = ids > 1e-12
    table = {
        "vgs": vgs[keep],
        "id_w": ids[keep] / WIDTH_UM,
        "gm_id": gm[keep] / ids[keep],
        "gm_gds": gm[keep] / gds[keep],
        "ft": gm[keep] / (2 * np.pi * cgg[keep]),
        "cgg_w": cgg[keep] / WIDTH_UM,
        "gmb_gm": gmb[keep] / gm[keep],
        "css_w": css[keep] / WIDTH_UM,
        "cgsol_w": cgsol[keep] / WIDTH_UM,
        "cgdol_w": cgdol[keep] / WIDTH_UM,
    }
    return point, {name: values.tolist() for name, values in table.items()}, abs(off[0, 1]) / WIDTH_UM


def build(workers):
    points = [(device, process, temperature, length) for device in DEVICES for process in PROCESSES
              for temperature in TEMPERATURES for length in LENGTHS_UM]
    tables = {"width_um": WIDTH_UM, "vds": VDS, "vds_off": VDS_OFF, "units": {
        "vgs": "V", "id_w": "A/um", "gm_id": "1/V", "gm_gds": "V/V", "ft": "Hz", "cgg_w": "F/um",
        "gmb_gm": "A/A", "css_w": "F/um", "cgsol_w": "F/um", "cgdol_w": "F/um",
        "ioff_w": "A/um at vgs = 0 and |vds| = vds_off"}, "curves": {}}
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        for (device, process, temperature, length), table, ioff in pool.map(sweep, points):
            table["ioff_w"] = ioff
            key = f"{device}/{process}/{temperature}/{length:g}"
            tables["curves"][key] = table
    return tables


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True)
    parser.add_argument("--workers", type=int, default=4)
    args = parser.parse_args(argv)
    tables = build(args.workers)
    os.makedirs(args.out, exist_ok=True)
    with open(os.path.join(args.out, "tables.json"), "w") as handle:
        json.dump(tables, handle)
    print(f"gmid: {len(tables['curves'])} curves in {args.out}/tables.json")
    return 0


if __name__ == "__main__":
    sys.exit(main())
