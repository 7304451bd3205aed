# =============================================================================
# injsim.py                      corner set-up, codes and runs, injection bench
# =============================================================================
#
# Every deck of the injection bench is a plain ngspice deck in benches/inj/
# that reads corner.spice and inj_params.spice from the folder it runs in.
# The set-up, folders and side-by-side runs are the loop benches' own
# (benches/loop/spice.py), with this bench's decks, levels and parameter
# file; this file adds the static codes of a run.

import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT / "benches" / "loop"))

import spice                                      # noqa: E402
from spice import SimulationError, check_log, param_text  # noqa: E402,F401

# Levels above the leaf cells, hand-written SPICE, and the shared tank lines
LEVELS = ["cells/coil.spice", "cells/bank_coarse.spice", "cells/bank_fine.spice",
          "cells/bank_fine_merged.spice", "cells/tank.spice", "benches/lib/tank_loads.spice"]

FINE_UNITS = 128
WINDOW     = 16          # fine units with their own controls in a run


class Setup(spice.Setup):
    """Corner, files and run folder; runs return (folder, measures)."""

    BENCH     = "inj"
    DECKS     = HERE
    LEVELS    = LEVELS
    PARAMS    = "inj_params.spice"
    WRITER    = "benches/inj/run.py"
    JOBS      = "INJ_JOBS"
    UNSHUNTED = ("pulsegen.cir",)      # no latch: its operating point fails with rshunt

    def __init__(self, name="inj", run=None, jobs=None):
        super().__init__(name, run, jobs)

    def folder(self, name, params, deck="inj.cir"):
        return super().folder(name, params, deck)

    def simulate(self, runs, minutes=40):
        """Run (name, deck, params) triples, at most self.jobs at once.

        Returns {name: (folder, measures)}. Any failure raises after every
        run ends.
        """
        return self.run_decks(runs, minutes)


# ---- codes ---------------------------------------------------------------------

def window(fine):
    """First unit of the window and the units held on and off for a code."""
    if not 0 <= fine <= FINE_UNITS:
        raise ValueError(f"fine code {fine} outside 0 to {FINE_UNITS}")
    first = min(max(fine - WINDOW // 2, 1), FINE_UNITS - WINDOW - 1)
    return first, first, FINE_UNITS - WINDOW - first


def code_params(vdig, coarse, fine, amp, wsel):
    """Parameters of the static codes: coarse[5:0], fine, amp[2:0], wsel[1:0]."""
    if not (0 <= coarse < 64 and 0 <= amp < 8 and 0 <= wsel < 4):
        raise ValueError("code outside its field")
    first, held_on, held_off = window(fine)
    params = {f"c{k}v": vdig if (coarse >> k) & 1 else 0.0 for k in range(6)}
    params.update({f"amp{k}v": vdig if (amp >> k) & 1 else 0.0 for k in range(3)})
    params.update({f"wsel{k}v": vdig if (wsel >> k) & 1 else 0.0 for k in range(2)})
    params.update({f"fw{j}v": vdig if first + j < fine else 0.0 for j in range(WINDOW)})
    params.update({"fine_non": held_on, "fine_noff": held_off})
    return params
