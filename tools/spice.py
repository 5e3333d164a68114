"""Runs ngspice decks on the filter outside the sign-off."""

import os
import shutil
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build")
LIMITS = os.path.join(ROOT, "signoff", "biquad.limits.toml")

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("typ", "bcs", "wcs")

CELLS = ["gm2_unit", "cmfb", "buffer", "gm2", "biquad"]

# gm1 and bias are drawn: runs take their extractions, as the sign-off does (make extract)
GM1 = os.path.join(ROOT, "build", "layout", "gm1_merged.spice")
BIAS = os.path.join(ROOT, "build", "layout", "bias_merged.spice")


class CornerError(SystemExit):
    pass


def read_corners(path=LIMITS):
    """Corners of the locked limits file, by name, with typical passives where it names none."""
    try:
        with open(path, "rb") as handle:
            limits = tomllib.load(handle)
    except FileNotFoundError:
        raise CornerError(f"spice: no limits file {path}")
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"spice: {path} is not valid TOML: {error}")

    entries = limits.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"spice: {path} has no [[corner]] entries")

    corners = {}
    for entry in entries:
        name = entry.get("name")
        if not isinstance(name, str) or not name:
            raise CornerError(f"spice: {path} has a corner without a name")
        if name in corners:
            raise CornerError(f"spice: {path} names corner {name} twice")
        try:
            setting = dict(process=entry["process"], vdd=float(entry["vdd"]), temp=float(entry["temp"]))
        except (KeyError, TypeError, ValueError):
            raise CornerError(f"spice: corner {name} in {path} needs process, vdd and temp")
        if setting["process"] not in PROCESSES:
            raise CornerError(f"spice: corner {name} has unknown process {setting['process']}")
        for passive in ("res", "cap", "hbt"):
            setting[passive] = entry.get(passive, "typ")
            if setting[passive] not in PASSIVES:
                raise CornerError(f"spice: corner {name} has unknown {passive} corner {setting[passive]}")
        setting["params"] = dict(entry.get("params", {}))
        corners[name] = setting
    return corners


CORNERS = read_corners()


def kit():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    tech = os.path.join(root, "ihp-sg13g2", "libs.tech", "ngspice")
    if not os.path.isdir(tech):
        raise SystemExit(f"spice: no IHP SG13G2 ngspice setup under {root}")
    return tech


def corner_lines(corner, corners=None, models="models", seed=None):
    """Library, temperature and supply lines of one corner, with the kit's mismatch drawn from seed if given."""
    corners = CORNERS if corners is None else corners
    if corner not in corners:
        raise CornerError(f"spice: unknown corner {corner}, expected one of {', '.join(corners)}")
    if seed is not None and (not isinstance(seed, int) or seed < 1):
        raise CornerError(f"spice: a mismatch seed is a positive integer, not {seed!r}")
    setting = corners[corner]
    drawn = "" if seed is None else "_mismatch"
    lines = [
        f".lib {models}/cornerMOSlv.lib mos_{setting['process']}{drawn}",
        f".lib {models}/cornerRES.lib res_{setting['res']}{drawn}",
        f".lib {models}/cornerCAP.lib cap_{setting['cap']}{drawn}",
        f".lib {models}/cornerHBT.lib hbt_{setting['hbt']}{drawn}",
        f".temp {setting['temp']:g}",
        f".param vdd={setting['vdd']:g}",
    ]
    if seed is not None:
        lines.insert(0, f".option seed={seed}")
    lines += [f".param {name}={value}" for name, value in setting["params"].items()]
    return lines


def header(corner, seed=None):
    lines = corner_lines(corner, models=os.path.join(kit(), "models"), seed=seed)
    lines += [f".include {ROOT}/cells/{cell}.spice" for cell in CELLS]
    for name, path in (("gm1", GM1), ("bias", BIAS)):
        if not os.path.isfile(path):
            raise SystemExit(f"spice: no extracted {name} at {path}; run make extract")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = os.path.join(kit(), "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    lines += [f"osdi {osdi}/{name}.osdi" for name in ("psp103", "psp103_nqs", "r3_cmc", "mosvar")]

    # find the benches' own includes, which name paths from the project's root
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    return "\n".join(lines) + "\n"


def fresh(folder):
    """Empty a run folder, so that a deck which stops early leaves no older output to be read.

    Only a folder inside build/ is emptied; any other is refused.
    """
    path = os.path.realpath(folder)
    build = os.path.realpath(BUILD)
    if path == build or os.path.commonpath([path, build]) != build:
        raise SystemExit(f"spice: {folder} is not a run folder inside {BUILD}")
    shutil.rmtree(path, ignore_errors=True)
    os.makedirs(path)


def run(title, body, corner, folder, seed=None):
    """Write title, corner header and body to an emptied folder/run.sp, run ngspice there, return its log."""
    fresh(folder)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    deck = os.path.join(folder, "run.sp")
    with open(deck, "w") as handle:
        handle.write(f"{title}\n{header(corner, seed)}{body}\n.end\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "run.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log:
        raise SystemExit(f"spice: ngspice failed in {folder}, see run.log")
    return log
