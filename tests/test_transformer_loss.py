import math
from pathlib import Path

import pytest

from aitch_bias import transformer
from aitch_bias.runner import Runner
from aitch_bias.transformer_loss import LEAST_LOSS_DB, insertion_loss

ROOT = Path(__file__).resolve().parent.parent


def test_loss_at_the_model_ceilings():
    # Two coupled windings at k = 0.8 and Q = 15 each: x = k^2 Q1 Q2 = 0.64 * 225 = 144,
    # best efficiency x / (1 + sqrt(1 + x))^2 = 144 / (1 + 12.042)^2 = 0.8468, or 0.722 dB
    x = transformer.K_CEILING ** 2 * transformer.Q_CEILING ** 2
    efficiency = x / (1 + math.sqrt(1 + x)) ** 2
    assert -10 * math.log10(efficiency) == pytest.approx(0.722, abs=0.001)
    assert -10 * math.log10(efficiency) >= LEAST_LOSS_DB


def test_sized_transformers_claim_no_less_loss(tmp_path):
    library = (ROOT / "models" / "transformer.spice").read_text()
    table = insertion_loss(library, ["xfmr_in", "xfmr_out"], Runner(tmp_path, 2))
    for name, figures in table.items():
        assert figures["loss_24ghz_db"] >= LEAST_LOSS_DB, name
        assert figures["least_loss_db"] >= LEAST_LOSS_DB, name
        assert figures["least_loss_ghz"] <= 30.0


def test_ideal_coupling_would_be_caught(tmp_path):
    # A lossless pair at k = 0.99 claims nearly no loss, which the bound must refuse.
    library = ".subckt ideal p1 p2 s1 s2 ct\nLp p1 p2 500p\nLs s1 ct 250p\nRs ct s2 1m\nK1 Lp Ls 0.99\n.ends ideal\n"
    figures = insertion_loss(library, ["ideal"], Runner(tmp_path, 1))["ideal"]
    assert figures["least_loss_db"] < LEAST_LOSS_DB


def test_loss_of_a_pair_at_the_ceilings_against_the_formula(tmp_path):
    # Series resistance of Q = 15 at 24 GHz in each winding, k = 0.8: the simulated loss at 24 GHz
    # must be the 0.722 dB of the formula above.
    omega = 2 * math.pi * 24e9
    library = (".subckt ceiling p1 p2 s1 s2 ct\n"
               f"Lp p1 a 500p\nRp a p2 {omega * 500e-12 / 15:.6g}\n"
               f"Ls s1 ct 250p\nRs ct s2 {omega * 250e-12 / 15:.6g}\n"
               "K1 Lp Ls 0.8\n.ends ceiling\n")
    figures = insertion_loss(library, ["ceiling"], Runner(tmp_path, 1))["ceiling"]
    assert figures["loss_24ghz_db"] == pytest.approx(0.722, abs=0.005)
