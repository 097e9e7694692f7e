"""Least insertion loss of each transformer model, from an sp run of the transformer alone."""

from pathlib import Path

import numpy as np

from . import sparam
from .runner import Job, RunFailed

# The best published on-chip transformer (Tiemeijer et al.) shows 0.6 dB up to 30 GHz; no model may
# claim less there.
LEAST_LOSS_DB = 0.6
BOUND_HZ = 30e9

DECK = """{name} alone between two floating ports
.include transformer.spice
Vport1 p1 p2 dc 0 ac 1 portnum 1 z0 50
Vport2 s1 s2 dc 0 ac 1 portnum 2 z0 50
Rdc1 p2 0 1g
Rdc2 s2 0 1g
X1 p1 p2 s1 s2 ct {name}
Rct ct 0 1g
.control
set num_threads=1
sp lin 197 1g 50g
set wr_singlescale
set wr_vecnames
wrdata sparam.txt S_1_1 S_2_1 S_1_2 S_2_2
echo "done = 1"
quit 0
.endc
.end
"""


def _figures(folder, printed):
    try:
        freq, s = sparam.read_wrdata(Path(folder) / "sparam.txt")
        gain = sparam.maximum_gain(s)
    except sparam.SparamError as error:
        raise RunFailed(str(error)) from None
    at = int(np.argmin(np.abs(freq - 24e9)))
    best = int(np.argmax(np.where(freq <= BOUND_HZ, gain, 0)))
    anywhere = int(np.argmax(gain))
    return {"loss_24ghz_db": float(-10 * np.log10(gain[at])), "least_loss_db": float(-10 * np.log10(gain[best])),
            "least_loss_ghz": float(freq[best] / 1e9),
            "sweep_least_loss_db": float(-10 * np.log10(gain[anywhere])),
            "sweep_least_loss_ghz": float(freq[anywhere] / 1e9)}


def insertion_loss(library, names, runner):
    """Loss of 1/G_max at 24 GHz and the least up to 30 GHz, for each named subcircuit."""
    jobs = [Job(f"loss_{name}", DECK.format(name=name), {"transformer.spice": library}, ("done",), _figures)
            for name in names]
    table = {}
    for name, result in zip(names, runner.map(jobs)):
        if not result.ok:
            raise RunFailed(f"{result.reason} (log {result.log})")
        table[name] = result.figures
    return table
