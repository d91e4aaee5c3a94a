# gm/ID against current density, one panel for each device
#
# python3 scripts/plot_tables.py TABLES_FOLDER CORNER TEMP VDS OUT.png

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

folder, corner, temp, vds, out = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4]), sys.argv[5]
devices = ["nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt"]


def curves(device):
    with open(f"{folder}/{device}/{corner}_{temp}.csv") as f:
        rows = list(csv.reader(line for line in f if not line.startswith("#")))
    header, data = rows[0], [[float(v) for v in r] for r in rows[1:]]
    if header[3] != "ID/W(A/m)" or header[6] != "gm/ID(1/V)" or header[8] != "fT(Hz)":
        sys.exit(f"unexpected columns in the {device} table: {header}")
    by_length = {}
    for r in data:
        if abs(r[1] - vds) < 1e-9:
            by_length.setdefault(r[0], []).append(r)
    if not by_length:
        sys.exit(f"the {device} table has no rows at VDS = {vds} V")
    return by_length


# gm/ID and fT against ID/W, for every length
figure, axes = plt.subplots(2, len(devices), figsize=(15, 8), sharex="col")
for column, device in enumerate(devices):
    for length, rows in sorted(curves(device).items()):
        density = [r[3] for r in rows]
        axes[0][column].semilogx(density, [r[6] for r in rows], label=f"L {length * 1e6:g} um")
        axes[1][column].loglog(density, [r[8] for r in rows])
    axes[0][column].set_title(f"{device}, {corner}, {temp} C, VDS {vds} V")
    axes[0][column].set_ylabel("gm/ID (1/V)")
    axes[1][column].set_ylabel("fT from intrinsic Cgg (Hz)")
    axes[1][column].set_xlabel("ID/W (A/m)")
    axes[0][column].legend(fontsize=8)
    for axis in (axes[0][column], axes[1][column]):
        axis.grid(True, which="both", alpha=0.3)
figure.tight_layout()
figure.savefig(out, dpi=80)
print(f"wrote {out}")
