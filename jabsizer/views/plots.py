"""gm/ID plot"""

from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from jabsizer.lut import Tables  # noqa: E402

L_UM = 0.5
VDS = 0.9
TEMP = 27


def gm_id_plot(tables: Tables, corners, out: Path, caption: str):
    """gm/ID against ID/W at L = 0.5 um, VDS = 0.9 V, VSB = 0, one panel a device type."""
    types = list(tables.headers)
    figure, panels = plt.subplots(1, len(types), figsize=(4.2 * len(types), 3.8), sharey=True)
    for panel, device_type in zip(np.atleast_1d(panels), types):
        for corner in corners:
            table = tables(device_type, corner, TEMP)
            vgs = table.axes["vgs"][1:]
            id_w = np.array([table.value("id_w", L_UM, float(v), VDS, 0.0) for v in vgs])
            gm_id = np.array([table.value("gm_id", L_UM, float(v), VDS, 0.0) for v in vgs])
            keep = id_w > 1e-10
            panel.semilogx(id_w[keep] * 1e6, gm_id[keep], label=corner)
        panel.set_title(f"{device_type}, L = {L_UM} um, {TEMP} C")
        panel.set_xlabel("ID/W (uA/um)")
        panel.grid(True, which="both", alpha=0.3)
    np.atleast_1d(panels)[0].set_ylabel("gm/ID (1/V)")
    np.atleast_1d(panels)[0].legend(title="corner")
    figure.text(0.01, 0.01, caption, fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(out, dpi=110)
    plt.close(figure)
