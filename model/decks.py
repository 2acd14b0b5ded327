"""Block runs as plain ngspice decks under benches/blocks, each run in its own folder."""

from pathlib import Path

from . import spice

DECKS = spice.BENCHES / "blocks"


def lane_cards(instances, path=spice.CIRCUITS / "lane.spice"):
    """x-cards of lane instances, connected exactly as the lane connects them.

    instances maps each instance name to a map from lane nets to the deck's nets. A receiver's en port is
    tied to vdd, as in every block deck. A lane net that the map lacks is an error.
    """
    cards = ["* lane instances as circuits/lane.spice connects them, written by the model bench\n"]
    for name, translate in instances.items():
        cell, lane_nets, params = spice.lane_instance(name, path)
        nets = {}
        for port, net in lane_nets.items():
            if port == "en" and cell.startswith(spice.RECEIVERS):
                nets[port] = "vdd"
            elif net in translate:
                nets[port] = translate[net]
            else:
                raise spice.SpiceError(f"{cell} port {port} meets lane net {net}, which the deck lacks")
        cards.append(spice.instance(name, cell, nets, params=params))
    return "".join(cards)


def run_deck(name, folder, corner, stimulus=None, bench_files=(), lane=None, source=None):
    """Run benches/blocks/NAME.sp in folder/NAME and return what ngspice printed.

    The deck includes header.spice and cells.spice, which link to the corner's header and netlist that the
    sign-off gives, stimulus.spice when one is passed, lane_cards.spice when lane maps instances to nets
    (see lane_cards), and any of benches/ named in bench_files. Its tables stay in folder/NAME. A sign-off
    deck (source) has no includes of its own, so they go in after its title line.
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
    for file, text in (("stimulus.spice", stimulus), ("lane_cards.spice", lane and lane_cards(lane))):
        path = work / file
        if path.is_symlink() or path.exists():
            path.unlink()
        if text is not None:
            path.write_text(text)
    text = deck.read_text()
    if source:
        title, _, rest = text.partition("\n")
        text = f"{title}\n.include header.spice\n.include cells.spice\n{rest}"
    return spice.run(text, name, work)


def table(name, folder, file=None, columns=None):
    """A table that the deck NAME wrote with wrdata (default NAME.dat)."""
    return spice.read_table(Path(folder) / name / (file or f"{name}.dat"), columns)
