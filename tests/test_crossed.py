import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("crossed", Path(__file__).resolve().parent.parent / "benches" / "crossed.py")
crossed = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossed)

HEADER = """* run at ss, 1.71 V, 125 C, res high, cap high
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_res_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/corners/ss.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high.spice
.include $PDK_ROOT/sky130A/libs.tech/combined/rescap/res_high__cap_high__lin.spice
.temp 125
"""


def test_swap_passives_moves_both_files_and_keeps_the_rest():
    low = crossed.swap_passives(HEADER, "low")
    assert "rescap/res_low__cap_low.spice" in low and "rescap/res_low__cap_low__lin.spice" in low
    assert "parameters_res_low.spice" in low and "parameters_cap_low.spice" in low
    assert "high" not in low and "parameters_fet_ss.spice" in low and ".temp 125" in low
    assert low.startswith("* run at ss, 1.71 V, 125 C, res low, cap low")
    assert crossed.swap_passives(low, "high") == HEADER


def test_swap_passives_rejects_a_header_without_rescap_and_a_bad_level():
    with pytest.raises(crossed.CrossedError):
        crossed.swap_passives("* tt\n.temp 27\n", "low")
    rescap_only = "".join(line + "\n" for line in HEADER.splitlines() if "parameters_" not in line)
    with pytest.raises(crossed.CrossedError):
        crossed.swap_passives(rescap_only, "low")
    with pytest.raises(crossed.CrossedError):
        crossed.swap_passives(HEADER, "typical")


def test_figures_read_bench_and_ngspice_lines():
    assert crossed.figures("return_loss_db = 15.2\nnoise\nrange_ps = 1e3\n") == {"return_loss_db": 15.2,
                                                                               "range_ps": 1000.0}
    assert crossed.figures("offset_mv           =  -3.42448e-01\n") == {"offset_mv": -0.342448}
    with pytest.raises(ValueError):
        crossed.figures("range_ps = wide\n")
