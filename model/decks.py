"""Block runs as plain ngspice decks under benches/blocks, each run in its own folder."""

from pathlib import Path

from . import spice

DECKS = spice.BENCHES / "blocks"


def run_deck(name, folder, corner, stimulus=None, bench_files=()):
    """Run benches/blocks/NAME.sp in folder/NAME and return what ngspice printed.

    The deck includes header.spice and cells.spice, which link to the corner's header and netlist that the
    sign-off gives, stimulus.spice when one is passed, and any of benches/ named in bench_files. Its tables
    stay in folder/NAME for spice.read_table.
    """
    source = DECKS / f"{name}.sp"
    if not source.is_file():
        raise spice.SpiceError(f"there is no block deck {source.name}")
    work = Path(folder) / name
    work.mkdir(parents=True, exist_ok=True)
    links = {"header.spice": corner.header, "cells.spice": corner.netlist}
    links.update({file: spice.BENCHES / file for file in bench_files})
    for link, target in links.items():
        path = work / link
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(Path(target).resolve())
    if stimulus is not None:
        (work / "stimulus.spice").write_text(stimulus)
    return spice.run(source.read_text(), name, work)


def table(name, folder, file=None, columns=None):
    """A table that the deck NAME wrote with wrdata (default NAME.dat)."""
    return spice.read_table(Path(folder) / name / (file or f"{name}.dat"), columns)

