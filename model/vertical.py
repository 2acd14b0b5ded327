"""dq_rx's transfer against its input level and the Vref DAC's levels, from their decks."""

from pathlib import Path

import numpy as np

from . import decks, spice
from .blocks import VREF_CODES

VREF_DECK = spice.BENCHES / "vref.sp"
# The model takes only the DAC's levels, so its copy of the vref deck ends where the settling transients begin.
SETTLING_MARK = "* settling at the far receiver"


def receiver_transfer(table):
    """Pad levels, Vref levels and dq_rx's output (a row per Vref) from the rx_transfer sweep.

    The sweep steps the pad level inside and the Vref outside, so the table holds one block of rows per Vref.
    """
    try:
        inputs, outputs, levels = (np.asarray(table[name], float) for name in ("v-sweep", "rx", "level"))
    except KeyError as missing:
        raise spice.SpiceError(f"the rx_transfer table has no {missing}") from None
    restarts = np.flatnonzero(np.diff(inputs) < 0)
    count = int(restarts[0]) + 1 if restarts.size else inputs.size
    if count < 2 or inputs.size % count or inputs.size // count < 2:
        raise spice.SpiceError(f"the rx_transfer table's {inputs.size} rows are not whole sweeps of the pad level")
    rows = inputs.size // count
    grid = inputs.reshape(rows, count)
    levels = levels.reshape(rows, count)
    if not np.allclose(grid, grid[0], atol=1e-9) or np.any(np.diff(grid[0]) <= 0):
        raise spice.SpiceError("the rx_transfer sweeps do not step the same rising pad levels")
    if np.ptp(levels, axis=1).max() > 1e-6 or np.any(np.diff(levels[:, 0]) <= 0):
        raise spice.SpiceError("the rx_transfer table's Vref is not one rising level a sweep")
    return grid[0], levels[:, 0], outputs.reshape(rows, count)


def dac_levels(table):
    """The DAC's level at each code, from the vref deck's table."""
    try:
        codes, levels = (np.asarray(table[name], float) for name in ("code", "level"))
    except KeyError as missing:
        raise spice.SpiceError(f"the vref table has no {missing}") from None
    if codes.size != VREF_CODES or not np.array_equal(codes, np.arange(VREF_CODES)):
        raise spice.SpiceError(f"the vref table must give codes 0 to {VREF_CODES - 1} in order")
    return levels


def levels_deck(text):
    """The vref deck cut before its settling transients, with its control section closed."""
    head, mark, _ = text.partition(SETTLING_MARK)
    if not mark or "wrdata vref_levels.dat" not in head:
        raise spice.SpiceError("the vref deck has no level table ahead of its settling runs")
    return head + ".endc\n.end\n"


def measure_vertical(corner, folder):
    """Block figures of the vertical path at the corner: dq_rx's transfer and the DAC's levels."""
    decks.run_deck("rx_transfer", folder, corner)
    inputs, vrefs, transfer = receiver_transfer(decks.table("rx_transfer", folder))
    deck = Path(folder) / "vref_levels.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    deck.write_text(levels_deck(VREF_DECK.read_text()))
    decks.run_deck("vref", folder, corner, source=deck)
    levels = dac_levels(decks.table("vref", folder, "vref_levels.dat"))
    return {"rx_inputs": inputs.tolist(), "rx_vrefs": vrefs.tolist(), "rx_transfer": transfer.tolist(),
            "vref_levels": levels.tolist()}
