"""Model bench script"""

import functools
import sys
import types

import pytest

from coblin import model_bench
from test_model import FIGURES

# 2 mV case at tt, typed from the README's sign-off run of commit b4b0d93
TRANSISTOR = {"port_amp_mv": 2.0, "bs_amp": 0.4028, "nominal_amp": 0.4, "amp_err_db": 0.061,
              "phase_err_deg": -1.19, "bit_errors": 0, "cpu_s": 1700.0}


def fake_blocks(figures=FIGURES, transistor=TRANSISTOR):
    blocks = types.ModuleType("coblin.blocks")
    blocks.characterise = lambda header, netlist, folder: dict(figures)
    blocks.transistor_run = lambda header, netlist, folder: dict(transistor)
    return blocks


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """Signoff's variables at tt and a short run of every part of the bench."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    short = functools.partial(model_bench.run_bench, records=4, sndr_clocks=2 ** 12, levels=(0.6, 0.9),
                              quiet_clocks=2 ** 11)
    monkeypatch.setattr(model_bench, "run_bench", short)
    return monkeypatch


def figures_of(text):
    values = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("#"):
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_bench_prints_every_figure(bench, capsys):
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks())
    model_bench.main()
    printed = figures_of(capsys.readouterr().out)
    for name in FIGURES:
        assert printed[f"param_{name}"] == pytest.approx(FIGURES[name])
    for name in TRANSISTOR:
        assert printed[f"tr_{name}"] == pytest.approx(TRANSISTOR[name])
    for name in ("agree_db", "phase_diff_deg", "sndr_db", "sndr_ideal_db", "sndr_no_ktc_db", "run_onset_fs",
                 "int1_peak_fs90_v", "int2_headroom_fs90_v", "model_amp_worst_db", "model_phase_worst_deg",
                 "table_amp_r20_c8_db", "hp40_hz", "recovery40_us", "stepped40_c_final_code", "model_cpu_s"):
        assert name in printed
    assert printed["model_seed"] == 3
    assert printed["agree_db"] == pytest.approx(abs(printed["model_amp_err_db"] - TRANSISTOR["amp_err_db"]))
    assert printed["stepped40_code_misses"] == 0


def test_missing_block_figure_fails(bench):
    figures = dict(FIGURES)
    del figures["cs1_f"]
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks(figures))
    with pytest.raises(SystemExit, match="cs1_f"):
        model_bench.main()


def test_garbled_block_figure_fails(bench):
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks(dict(FIGURES, lna_bw_hz="1.2 MHz")))
    with pytest.raises(SystemExit, match="lna_bw_hz"):
        model_bench.main()


def test_failed_simulation_fails(bench):
    blocks = fake_blocks()

    def stopped(header, netlist, folder):
        raise ValueError("small: timestep too small at 22.6 us")

    blocks.transistor_run = stopped
    bench.setitem(sys.modules, "coblin.blocks", blocks)
    with pytest.raises(SystemExit, match="timestep too small"):
        model_bench.main()


def test_missing_transistor_figure_fails(bench):
    transistor = dict(TRANSISTOR)
    del transistor["amp_err_db"]
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks(transistor=transistor))
    with pytest.raises(SystemExit, match="amp_err_db"):
        model_bench.main()


def test_wrong_bits_in_the_transistor_run_fail(bench):
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks(transistor=dict(TRANSISTOR, bit_errors=3)))
    with pytest.raises(SystemExit, match="3 bits"):
        model_bench.main()


def test_figures_of_another_corner_fail(bench):
    bench.setenv("SIGNOFF_TEMP", "70")
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks())
    with pytest.raises(SystemExit, match="temp_c"):
        model_bench.main()


def test_missing_characterisation_fails(bench):
    bench.setitem(sys.modules, "coblin.blocks", None)
    with pytest.raises(SystemExit, match="block characterisation"):
        model_bench.main()


def test_missing_run_folder_fails(bench):
    bench.delenv("SIGNOFF_DIR")
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks())
    with pytest.raises(SystemExit, match="SIGNOFF_DIR"):
        model_bench.main()


def test_garbled_seed_fails(bench):
    bench.setenv("SIGNOFF_SEED", "seven")
    with pytest.raises(SystemExit, match="SIGNOFF_SEED"):
        model_bench.main()


def test_absent_seed_takes_the_fixed_one(bench, capsys):
    bench.delenv("SIGNOFF_SEED")
    bench.setitem(sys.modules, "coblin.blocks", fake_blocks())
    model_bench.main()
    assert figures_of(capsys.readouterr().out)["model_seed"] == model_bench.DEFAULT_SEED
