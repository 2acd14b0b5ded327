import numpy as np
import pytest

from model import spice
from model.link import Link
from model.vertical import VREF_DECK, dac_levels, levels_deck, receiver_transfer


def sweep_table(inputs, vrefs, output):
    grid_vref, grid_input = np.meshgrid(vrefs, inputs, indexing="ij")
    return {"v-sweep": grid_input.ravel(), "level": grid_vref.ravel(), "rx": output(grid_input, grid_vref).ravel()}


def test_transfer_rows_follow_the_vref():
    inputs, vrefs = np.array([0.0, 0.1, 0.2, 0.3]), np.array([0.05, 0.15, 0.25])
    found_inputs, found_vrefs, transfer = receiver_transfer(sweep_table(inputs, vrefs, lambda x, v: 3 * (x - v)))
    assert np.allclose(found_inputs, inputs) and np.allclose(found_vrefs, vrefs)
    assert transfer.shape == (3, 4)
    assert transfer[0, 1] == pytest.approx(0.15) and transfer[2, 1] == pytest.approx(-0.45)


def test_transfer_rejects_garbled_tables():
    table = sweep_table(np.array([0.0, 0.1, 0.2]), np.array([0.1, 0.2]), lambda x, v: x - v)
    with pytest.raises(spice.SpiceError):
        receiver_transfer({name: column[:-1] for name, column in table.items()})
    falling = dict(table, level=table["level"][::-1])
    with pytest.raises(spice.SpiceError):
        receiver_transfer(falling)
    with pytest.raises(spice.SpiceError):
        receiver_transfer({"v-sweep": table["v-sweep"], "rx": table["rx"]})


def test_dac_levels_need_every_code_in_order():
    levels = 0.02 + 0.003 * np.arange(64)
    assert np.allclose(dac_levels({"code": np.arange(64.0), "level": levels}), levels)
    with pytest.raises(spice.SpiceError):
        dac_levels({"code": np.arange(63.0), "level": levels[:63]})
    with pytest.raises(spice.SpiceError):
        dac_levels({"code": np.arange(64.0)[::-1], "level": levels})
    with pytest.raises(spice.SpiceError):
        dac_levels({"code": np.arange(64.0)})


def test_vref_moves_the_threshold_by_the_receiver_gain():
    link = Link.typical()
    values = np.array([-0.2, 0.0, 0.2])
    assert np.allclose(link.at_vref(values, link.blocks.vref), values)
    moved = link.at_vref(values, link.blocks.vref + 0.01)
    # near the crossing the output falls by dq_rx's gain (3.65) times the Vref step
    assert moved[1] == pytest.approx(-0.0365, rel=0.05)
    assert np.all(moved < values)
    assert np.all(link.at_vref(values, link.blocks.vref - 0.01) > values)


def test_vref_codes_and_levels():
    link = Link.typical()
    assert link.vref_level(0) == pytest.approx(0.020) and link.vref_level(63) == pytest.approx(0.209)
    for code in (-1, 64, 1.5, True):
        with pytest.raises(ValueError):
            link.vref_level(code)


def test_the_levels_deck_keeps_the_level_table_and_drops_the_settling_runs():
    deck = levels_deck(VREF_DECK.read_text())
    assert "wrdata vref_levels.dat level" in deck and "  op\n" in deck
    assert "tran " not in deck and "settle" not in deck.split("* levels and current")[1]
    assert deck.rstrip().endswith(".endc\n.end")


def test_a_vref_deck_without_its_level_table_or_mark_fails():
    text = VREF_DECK.read_text()
    with pytest.raises(spice.SpiceError):
        levels_deck(text.replace("wrdata vref_levels.dat", "wrdata other.dat"))
    with pytest.raises(spice.SpiceError):
        levels_deck(text.replace("* settling at the far receiver", "* settling"))
