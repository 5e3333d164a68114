"""Model against transistors, f0 over the g1 words"""

import os
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tools"))

import spice  # noqa: E402

from model import blocks  # noqa: E402
from model.biquad import ModelError  # noqa: E402

G2_WORD = 8

# one sweep over the whole tuning range at every corner
SWEEP = "dec 50 8e6 160e6"


class BenchError(SystemExit):
    pass


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"model: {', '.join(missing)} not set; run through signoff")
    return {name: os.environ[name] for name in names}


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"model: running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or "Error" in log:
        raise BenchError(f"model: ngspice failed on {name}, see {folder}/{name}.log")
    return log


def filter_deck(header, netlist):
    """f0 of every g1 word from the phase zero, one wide sweep a word.

    Each sweep spans the whole tuning range, so a word whose f0 lies far from its neighbours'
    (a wiring fault) is still measured.
    """
    return f"""f0 over every g1 word at g2 word {G2_WORD:04b}
.include {header}
.include {netlist}
.include cells/gm2.spice
.include cells/biquad.spice
.include benches/filter.spice
.param g1w=0 g2w={G2_WORD}

* KLU takes a third off the run and gives the same f0 to a part in a million
.options method=gear reltol=1e-4 klu
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
.save v(outp) v(outn)

.include benches/guesses.spice

.control
set num_threads=1
foreach word 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam g1w = $word
  reset
  ac {SWEEP}
  let phase = ph(v(outp) - v(outn))
  wrdata phase_$word phase
end
.endc
.end
"""


def read_phase(path):
    """Frequency and phase columns of an ngspice wrdata record."""
    if not os.path.isfile(path):
        raise BenchError(f"model: no phase record {path}")
    rows = []
    with open(path) as handle:
        text = handle.read().splitlines()
    for number, line in enumerate(text, 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if len(fields) != 2:
                raise ValueError
            rows.append((float(fields[0]), float(fields[1])))
        except ValueError:
            raise BenchError(f"model: {path} line {number} is not a frequency and a phase")
    if len(rows) < 4:
        raise BenchError(f"model: {path} holds fewer than four points")
    frequency, phase = np.array(rows).T
    if np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(phase)):
        raise BenchError(f"model: {path} has frequencies that do not rise or a phase that is not finite")
    return frequency, phase


def phase_zero(frequency, phase):
    """First falling zero of the phase, from a cubic through the four points around it.

    The cubic in log frequency keeps the error far below the sweep's spacing, so a sweep of 50
    points a decade over the whole tuning range serves every word.
    """
    falling = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    if len(falling) == 0:
        raise BenchError("model: no falling phase zero in the sweep")
    index = int(falling[0])
    first = min(max(index - 1, 0), len(phase) - 4)
    points = slice(first, first + 4)
    where = np.log(frequency[points])
    cubic = np.polyfit(where - where[0], phase[points], 3)
    low, high = np.log(frequency[index]) - where[0], np.log(frequency[index + 1]) - where[0]
    roots = [root.real for root in np.roots(cubic) if abs(root.imag) < 1e-9 and low - 1e-12 <= root.real <= high + 1e-12]
    if len(roots) != 1:
        raise BenchError("model: the phase does not cross zero once between two sweep points")
    return float(np.exp(roots[0] + where[0]))


def largest_error_pct(model, transistors):
    """Largest |model - transistors| / transistors, in percent."""
    model = np.asarray(model, dtype=float)
    transistors = np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape or model.size == 0:
        raise BenchError("model: the model and the transistors give different numbers of words")
    if not np.all(np.isfinite(model)) or np.any(transistors <= 0):
        raise BenchError("model: an f0 is missing or not positive")
    return float(np.max(np.abs(model - transistors) / transistors) * 100)


def main():
    env = environment()
    folder = env["SIGNOFF_DIR"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spice.spiceinit())

    # characterise the blocks
    simulate(folder, "blocks", blocks.deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], ROOT))
    try:
        model = blocks.load(folder)
        predicted = np.array([model.f0(word, G2_WORD) for word in range(16)])
    except ModelError as error:
        raise BenchError(f"model: {error}")

    # f0 of the whole filter on transistors
    simulate(folder, "filter", filter_deck(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]))
    measured = np.array([phase_zero(*read_phase(os.path.join(folder, f"phase_{word}"))) for word in range(16)])

    print(f"model: corner {env['SIGNOFF_CORNER']}, g2 word {G2_WORD:04b}")
    print("model: g1 word, f0 transistors MHz, f0 model MHz, error %")
    for word in range(16):
        error = (predicted[word] - measured[word]) / measured[word] * 100
        print(f"model: {word:04b} {measured[word] / 1e6:8.3f} {predicted[word] / 1e6:8.3f} {error:+7.3f}")
    print(f"f0_error_pct = {largest_error_pct(predicted, measured):.4f}")


if __name__ == "__main__":
    main()
