from pathlib import Path

import numpy as np

from . import characterise
from .errors import CharError
from .tables import Table

PLOT_VDS = 0.6
PLOT_VSB = 0.0


def _axes_index(axis, value, what, path):
    matches = np.flatnonzero(np.isclose(axis, value))
    if not len(matches):
        raise CharError(f"{path}: {what} = {value:g} is not in the table")
    return int(matches[0])


def write(paths, folder, run_name):
    """Plot gm/ID against ID/W and gm rds against gm/ID for each device and condition.

    Each figure holds every length of the widest finger width swept for that device, at
    VDS 0.6 V and VSB 0, and gm rds is drawn above the gm/ID peak only. A last figure shows, at tt and 27 C, the current density of each
    finger width relative to that of the widest."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    models = characterise.model_hash()
    tables = [Table(path, models) for path in paths]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []

    widest = {}
    for table in tables:
        widest[table.device] = max(widest.get(table.device, 0), table.finger_width)
    for table in tables:
        if table.finger_width != widest[table.device]:
            continue
        di = _axes_index(table.axes["vds"], PLOT_VDS, "VDS", table.path)
        bi = _axes_index(table.axes["vsb"], PLOT_VSB, "VSB", table.path)
        figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
        for li, length in enumerate(table.axes["lengths"]):
            ids = table.data["ids"][li, di, bi]
            gm = table.data["gm"][li, di, bi]
            gds = table.data["gds"][li, di, bi]
            keep = ids > 1e-12 * table.width
            gm_id = gm[keep] / ids[keep]
            left.semilogx(ids[keep] / table.width, gm_id, label=f"L = {length:g} um")
            # the strong side of the gm/ID peak, as the tables are read
            peak = int(np.argmax(gm_id))
            right.plot(gm_id[peak:], (gm[keep] / gds[keep])[peak:], label=f"L = {length:g} um")
        left.set_xlabel("ID/W (A/um)")
        left.set_ylabel("gm/ID (1/V)")
        right.set_xlabel("gm/ID (1/V)")
        right.set_ylabel("gm rds")
        right.set_yscale("log")
        left.grid(True, which="both", alpha=0.3)
        right.grid(True, which="both", alpha=0.3)
        left.legend(fontsize=7)
        figure.suptitle(f"{characterise.MODELS[table.device]}, {table.corner} at "
                        f"{table.temp:g} C, {table.finger_width:g} um fingers, "
                        f"VDS {PLOT_VDS:g} V, VSB 0 ({run_name})", fontsize=9)
        figure.tight_layout()
        target = folder / f"{table.device}_{table.corner}_{table.temp:g}C.png"
        figure.savefig(target)
        plt.close(figure)
        written.append(target)

    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2), dpi=72)
    for panel, device in zip(panels, characterise.MODELS):
        chosen = [table for table in tables if table.device == device and table.corner == "tt"
                  and table.temp == 27]
        chosen = sorted(chosen, key=lambda table: table.finger_width)
        if not chosen:
            raise CharError(f"no table of {device} at tt, 27 C to plot")
        widest_table = chosen[-1]

        def density(table):
            li = int(np.argmin(np.abs(table.axes["lengths"] - 1.0)))
            di = _axes_index(table.axes["vds"], PLOT_VDS, "VDS", table.path)
            bi = _axes_index(table.axes["vsb"], PLOT_VSB, "VSB", table.path)
            return table.axes["lengths"][li], table.data["ids"][li, di, bi] / table.width

        length, reference = density(widest_table)
        vgs = widest_table.axes["vgs"]
        on = vgs >= 0.3
        for table in chosen:
            _, values = density(table)
            panel.plot(vgs[on], values[on] / reference[on],
                       label=f"{table.finger_width:g} um fingers")
        panel.set_title(f"{characterise.MODELS[device]}, tt, 27 C, L = {length:g} um",
                        fontsize=9)
        panel.set_xlabel("VGS (V)")
        panel.set_ylabel(f"ID/W over ID/W of {widest_table.finger_width:g} um fingers")
        panel.grid(True, which="both", alpha=0.3)
        panel.legend(fontsize=7)
    figure.suptitle(f"Current density against finger width ({run_name})", fontsize=9)
    figure.tight_layout()
    target = folder / "finger_width.png"
    figure.savefig(target)
    plt.close(figure)
    written.append(target)
    return written
