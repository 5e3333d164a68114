"""Runs ngspice decks on the filter outside the sign-off."""

import os
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

CORNERS = {
    "tt": dict(process="tt", vdd=1.2, temp=27, passive="typ"),
    "slow": dict(process="ss", vdd=1.08, temp=-40, passive="wcs"),
    "fast": dict(process="ff", vdd=1.32, temp=85, passive="bcs"),
}

CELLS = ["gm1_unit", "gm2_unit", "cmfb", "bias", "buffer", "gm1", "gm2", "biquad"]


def kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tech = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(tech):
        raise SystemExit(f"spice: no IHP SG13G2 ngspice setup under {root}")
    return tech


def header(corner):
    if corner not in CORNERS:
        raise SystemExit(f"spice: unknown corner {corner}, expected one of {', '.join(CORNERS)}")
    setting = CORNERS[corner]
    models = os.path.join(kit(), "models")
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}",
        f".lib {models}/cornerRES.lib res_{setting['passive']}",
        f".lib {models}/cornerCAP.lib cap_{setting['passive']}",
        f".temp {setting['temp']}",
        f".param vdd={setting['vdd']}",
    ]
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(kit(), "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]
    return "\n".join(lines) + "\n"


def run(title, body, corner, folder):
    """Write title, corner header and body to folder/run.sp, run ngspice there, return its log."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n{header(corner)}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log:
        raise SystemExit(f"spice: ngspice failed in {folder}, see run.log")
    return log
