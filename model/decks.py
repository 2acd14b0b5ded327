"""Block runs as plain ngspice decks under benches/blocks, each run in its own folder."""

from pathlib import Path

from . import spice

DECKS = spice.BENCHES / "blocks"


def run_deck(name, folder, corner, stimulus=None, bench_files=(), source=None):
    """Run benches/blocks/NAME.sp in folder/NAME and return what ngspice printed.

    The deck includes header.spice and cells.spice, which link to the corner's header and netlist that the
    sign-off gives, stimulus.spice when one is passed, and any of benches/ named in bench_files. Its tables
    stay in folder/NAME for spice.read_table. A sign-off deck (source) has no includes of its own, so they
    go in after its title line.
    """
    deck = Path(source) if source else DECKS / f"{name}.sp"
    if not deck.is_file():
        raise spice.SpiceError(f"there is no block deck {deck.name}")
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
    text = deck.read_text()
    if source:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include header.spice\n.include cells.spice\n{rest}"
    return spice.run(text, name, work)


def table(name, folder, file=None, columns=None):
    """A table that the deck NAME wrote with wrdata (default NAME.dat)."""
    return spice.read_table(Path(folder) / name / (file or f"{name}.dat"), columns)

