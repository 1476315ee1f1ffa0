# ============================================================================
# ngspice_run.py         One ngspice run of a bench, with its repeats
# ============================================================================
#
# The benches that write their own decks share the run folder's .spiceinit
# and, where a run may stop on 'timestep too small', the repeat of a stopped
# run with the next set of options (OCPUF design failures, "Whole-macro runs
# stop on the time step").

import os
import re
import subprocess
from pathlib import Path

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


class NgspiceError(Exception):
    pass


def spiceinit(folder, extra=()):
    """Write the folder's .spiceinit: the kit's compiled models, then extra lines."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = [f"osdi '{osdi / name}'" for name in OSDI] + list(extra)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in lines))


def run(folder, name, write_deck, options, minutes):
    """Run the deck that write_deck(options) returns, for each set in turn.

    A run that stops on 'timestep too small' is kept as ngspice_tryN.log and
    repeated with the next set; any other failure, or a stop of the last set,
    raises. Returns the log of the run that went through and its index.
    """
    for attempt, chosen in enumerate(options):
        (folder / name).write_text(write_deck(chosen))
        with open(folder / "ngspice.log", "w") as log:
            done = subprocess.run(["ngspice", "-b", name], cwd=folder, stdout=log,
                                  stderr=subprocess.STDOUT, timeout=minutes * 60)
        text = (folder / "ngspice.log").read_text(errors="replace")
        stopped = "timestep too small" in text.lower()
        if done.returncode == 0 and not stopped and not re.search(r"(?i)\berror\b", text):
            return text, attempt
        if not stopped or attempt == len(options) - 1:
            raise NgspiceError(f"ngspice failed in {folder}, see ngspice.log")
        (folder / f"ngspice_try{attempt + 1}.log").write_text(text)
