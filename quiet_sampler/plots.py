"""gm/ID plots of the device tables for the design notes."""

from pathlib import Path

import numpy as np

from . import tables

LENGTHS = {"nmos": (0.45, 1.0, 2.0, 5.0), "pmos": (0.4, 1.0, 2.0, 5.0)}
VDS = 1.0
VGS = np.arange(0.3, 2.51, 0.01)


def write(folder, out, run, process="tt", temp=27):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    written = []
    for device, lengths in LENGTHS.items():
        table = tables.load(device, process, temp, folder=folder)
        figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
        for length in lengths:
            gm_id = table.curve("gm_id", length, VGS, VDS)

            # the branch above the peak of gm/ID, as deep weak inversion folds back
            defined = ~np.isnan(gm_id) & (VGS >= VGS[np.nanargmax(gm_id)])
            left.plot(gm_id[defined], table.curve("gm_gds", length, VGS, VDS)[defined], label=f"L = {length:g} um")
            right.semilogy(gm_id[defined], table.curve("ft", length, VGS, VDS)[defined], label=f"L = {length:g} um")
        left.set_ylabel("gm/gds")
        right.set_ylabel("fT (Hz)")
        for axes in (left, right):
            axes.set_xlabel("gm/ID (1/V)")
            axes.grid(True, which="both", linewidth=0.3)
        left.legend(fontsize=7)
        figure.suptitle(f"sg13_hv_{device}, {process}, {temp} C, |VDS| = {VDS:g} V, VSB = 0", fontsize=9)
        figure.text(0.01, 0.01, f"quiet-sampler plot-tables from the {table.meta['grid']} grid tables of {run}",
                    fontsize=6)
        figure.tight_layout(rect=(0, 0.04, 1, 1))
        path = Path(out) / f"gmid_{device}.png"
        figure.savefig(path)
        plt.close(figure)
        written.append(path)
    return written
