# Monte Carlo report: values and logs, models, Pelgrom estimate and spread check

import math
import os
import pathlib
import subprocess
import sys

import pytest

from erhyst.study import montecarlo
from erhyst.study.montecarlo import Spread, StudyError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "montecarlo"
CONFIG = CASES / "erhyst.toml"
NETLISTS = ROOT / "tests" / "cases" / "characterise"
BENCH = "hold_th22_separate"
CELL = "erhyst_th22_separate_1"
CORNER = "typ_1p20V_25C"
MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models")
FIGURES = ("hold_low_max", "hold_high_min", "state_losses", "step_errors",
           "set_threshold_v", "reset_threshold_v", "set_delay_ns", "reset_delay_ns")

# 20 set thresholds around 529 mV with a sigma of about 8.9 mV
SPREAD = (-1.4, 0.3, 1.1, -0.6, 0.9, -1.8, 0.2, 1.6, -0.2, 0.5, -1.0, 1.3, -0.4, 0.7, -1.2, 0.1, 1.9, -0.8, 0.4, -1.1)


def nominal(sample, spread=True):
    shift = SPREAD[(sample - 1) % len(SPREAD)] if spread else 0.0
    return {
        "hold_low_max": 1e-7, "hold_high_min": 1.0, "state_losses": 0, "step_errors": 0,
        "set_threshold_v": 0.529 + 0.0088 * shift, "reset_threshold_v": 0.661 - 0.0095 * shift,
        "set_delay_ns": 0.127 + 0.0024 * shift, "reset_delay_ns": 0.1435 + 0.003 * shift,
    }


def write_run(folder, samples=20, spread=True, listed=None, library=None, section="mos_tt_mismatch", seed=True,
              change=None):
    """A folder as signoff sim leaves it: the values file and one kept run a sample."""
    change = change or {}
    listed = FIGURES if listed is None else listed
    library = library or MODELS / "cornerMOSlv.lib"
    rows = ["row,where,value,unit,netlist"]
    for sample in range(1, samples + 1):
        figures = {**nominal(sample, spread), **change.get(sample, {})}
        run = folder / "spec" / BENCH / f"{CORNER}_sample_{sample}"
        run.mkdir(parents=True)
        header = [f"* {CORNER} sample {sample}", f".lib {library} {section}",
                  f".lib {MODELS / 'cornerRES.lib'} res_typ_mismatch"]
        if seed:
            header.append(f".option seed={sample} ")
        (run / "header.spice").write_text("\n".join(header) + "\n")
        (run / "run.sp").write_text(f"* DC hold bench\n.include {run / 'header.spice'}\n.include {run / 'cells.spice'}\n")
        (run / "cells.spice").write_text((NETLISTS / f"{CELL}.spice").read_text())
        (run / "command.log").write_text("".join(f"{name} = {value:.6g}\n" for name, value in figures.items()))
        for name in listed:
            rows.append(f"{BENCH}_mc_{name},{CORNER} sample {sample},{figures[name]},x,layout")
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")
    return folder


def study(folder, **options):
    return montecarlo.study(folder, CONFIG, benches=options.pop("benches", None), **options)


# whole runs

def test_clean_run_passes(tmp_path, capsys):
    table = tmp_path / "table.rst"
    assert study(write_run(tmp_path / "run"), out=table) == 0
    printed = capsys.readouterr().out
    assert "cornerMOSlv.lib section mos_tt_mismatch" in printed
    assert "sg13g2_lv_nmos_delvto_mm = 0.0039" in printed
    text = table.read_text()
    assert "20 samples a cell at typ_1p20V_25C" in text and "none" in text


def test_identical_samples_miss_the_spread(tmp_path, capsys):
    folder = write_run(tmp_path / "run", spread=False, listed=())
    assert study(folder) == 2
    printed = capsys.readouterr().out
    assert "the values file holds no sample of" in printed
    assert printed.count("spread missing") == 2


def test_failing_sample_is_listed_by_seed(tmp_path, capsys):
    folder = write_run(tmp_path / "run", change={7: {"state_losses": 1}})
    assert study(folder) == 1
    assert "seed 7 fails: state_losses 1" in capsys.readouterr().out


def test_command_line_exit_codes(tmp_path):
    def run(*arguments):
        command = [sys.executable, "-m", "erhyst.study.montecarlo", *map(str, arguments), "--config", CONFIG]
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
        print(done.stdout + done.stderr)
        return done
    assert run(write_run(tmp_path / "clean")).returncode == 0
    done = run(write_run(tmp_path / "same", spread=False, listed=()))
    assert done.returncode == 1 and "spread missing" in done.stdout
    done = run(tmp_path / "nothing")
    assert done.returncode == 2 and "values not found" in done.stderr


# values and logs

def test_missing_values_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    (folder / "spec" / "values.csv").unlink()
    with pytest.raises(StudyError, match="values not found"):
        study(folder)


@pytest.mark.parametrize("text, message", [
    ("row,where,value\n", "columns"),
    ("row,where,value,unit,netlist\nhold_th22_separate_mc_set_delay_ns,typ_1p20V_25C sample 1,x,ns,layout\n",
     "cannot read the value 'x'"),
    ("row,where,value,unit,netlist\nhold_th22_separate_mc_set_delay_ns,typ_1p20V_25C,0.1,ns,layout\n",
     "not at a sample"),
    ("row,where,value,unit,netlist\nhold_th22_separate_mc_set_delay_ns,typ_1p20V_25C sample 1,0.1\n", "3 fields"),
    ("row,where,value,unit,netlist\nhold_th22_separate_mc_set_delay_ns,typ_1p20V_25C sample 1,nan,ns,layout\n",
     "value nan"),
])
def test_garbled_values_fail(tmp_path, text, message):
    folder = write_run(tmp_path / "run")
    (folder / "spec" / "values.csv").write_text(text)
    with pytest.raises(StudyError, match=message):
        study(folder)


def test_values_that_disagree_with_the_log_fail(tmp_path):
    folder = write_run(tmp_path / "run")
    values = folder / "spec" / "values.csv"
    lines = values.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if "_set_delay_ns,typ_1p20V_25C sample 3," in line)
    fields = lines[row].split(",")
    fields[2] = str(float(fields[2]) * 2)
    lines[row] = ",".join(fields)
    values.write_text("\n".join(lines) + "\n")
    with pytest.raises(StudyError, match="sample 3: set_delay_ns is .* in the values file"):
        study(folder)


def test_log_without_a_figure_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    log = folder / "spec" / BENCH / f"{CORNER}_sample_4" / "command.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if "reset_threshold_v" not in line))
    with pytest.raises(StudyError, match="sample_4/command.log: the bench printed no reset_threshold_v"):
        study(folder)


def test_garbled_log_fails(tmp_path):
    folder = write_run(tmp_path / "run")
    log = folder / "spec" / BENCH / f"{CORNER}_sample_5" / "command.log"
    log.write_text(log.read_text().replace("state_losses = 0", "state_losses = many"))
    with pytest.raises(StudyError, match="cannot read the value 'many'"):
        study(folder)


def test_one_sample_is_no_spread(tmp_path):
    with pytest.raises(StudyError, match="1 sample, at least 2"):
        study(write_run(tmp_path / "run", samples=1))


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(StudyError, match="no mismatch row of bench hold_nokit"):
        study(write_run(tmp_path / "run"), benches=["hold_nokit"])


def test_config_without_sample_rows_fails(tmp_path):
    config = tmp_path / "erhyst.toml"
    config.write_text('[[bench]]\nname = "hold"\ncommand = "true"\ncell = "x"\n')
    with pytest.raises(StudyError, match="no row with samples"):
        montecarlo.sample_rows(config)


def test_rows_of_an_included_file_count(tmp_path):
    limits = tmp_path / "signoff" / "limits.toml"
    limits.parent.mkdir()
    limits.write_text('[[spec]]\nname = "hold_mc"\nfigure = "hold.state_losses"\nmax = 0\nsamples = 200\n')
    config = tmp_path / "erhyst.toml"
    config.write_text('include = "signoff/limits.toml"\n[[bench]]\nname = "hold"\ncommand = "true"\ncell = "x"\n')
    cells, rows = montecarlo.sample_rows(config, root=tmp_path)
    assert cells == {"hold": "x"} and list(rows) == ["hold_mc"]


def test_missing_included_file_fails(tmp_path):
    config = tmp_path / "erhyst.toml"
    config.write_text('include = "signoff/nokit.toml"\n[[bench]]\nname = "hold"\ncommand = "true"\ncell = "x"\n')
    with pytest.raises(StudyError, match="included file signoff/nokit.toml not found"):
        montecarlo.sample_rows(config, root=tmp_path)


def test_project_configuration_has_the_locked_rows():
    cells, rows = montecarlo.sample_rows(ROOT / "signoff" / "erhyst.toml", root=ROOT)
    assert len(rows) == 64 and len(cells) == 8


# models that the decks loaded

def test_deck_without_a_seed_fails(tmp_path):
    with pytest.raises(StudyError, match="the deck sets no seed"):
        study(write_run(tmp_path / "run", seed=False))


def test_deck_without_the_mos_models_fails(tmp_path):
    folder = write_run(tmp_path / "run", library=tmp_path / "nokit.lib")
    with pytest.raises(StudyError, match="loads 0 sections of cornerMOSlv.lib"):
        study(folder)


def test_section_without_mismatch_fails(tmp_path):
    with pytest.raises(StudyError, match="no mismatch parameter sg13g2_lv_nmos_delvto_mm"):
        study(write_run(tmp_path / "run", section="mos_tt"))


def test_missing_section_fails(tmp_path):
    with pytest.raises(StudyError, match="no section mos_nokit"):
        study(write_run(tmp_path / "run", section="mos_nokit"))


def test_parameters_missing_from_the_included_file_fail(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    (kit / "cornerMOSlv.lib").write_text(".LIB mos_tt_mismatch\n  .include mismatch.lib\n.ENDL mos_tt_mismatch\n")
    (kit / "mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(StudyError, match="no mismatch parameter sg13g2_lv_nmos_factuo_mm"):
        study(write_run(tmp_path / "run", library=kit / "cornerMOSlv.lib"))


# Pelgrom estimate

def kit_parameters():
    return montecarlo.section_parameters(MODELS / "cornerMOSlv.lib", "mos_tt_mismatch")


def test_th22_set_estimate_by_hand():
    found = montecarlo.spread_estimates(CELL, NETLISTS / f"{CELL}.spice", kit_parameters(), montecarlo.phases.DEFAULT_FOLDER)
    devices, value = found["set"]
    assert sorted(device.name for device in devices) == ["XN4", "XP1"]

    # A rises with B high and Z low: the A NMOS of the set stack and the A PMOS of the hold0 branch
    nmos = 0.0039 / math.sqrt(0.64 * 0.13)
    pmos = 0.0022 / math.sqrt(0.30 * 0.13)
    assert value == pytest.approx(0.5 * math.sqrt(nmos ** 2 + pmos ** 2), rel=1e-9)
    assert value * 1e3 == pytest.approx(8.76, abs=0.01)


def test_th22n_reset_is_set_by_the_rst_inverter():
    cell = "erhyst_th22n_separate_1"
    found = montecarlo.spread_estimates(cell, NETLISTS / f"{cell}.spice", kit_parameters(), montecarlo.phases.DEFAULT_FOLDER)
    devices, _ = found["reset"]
    assert sorted(device.name for device in devices) == ["XN8", "XP8"]


def test_devices_of_one_type_pool_their_area():
    parameters = kit_parameters()
    one = [montecarlo.Device("X1", "a", "g", "b", "nmos", 0.94, 0.13)]
    two = [montecarlo.Device("X1", "a", "g", "b", "nmos", 0.64, 0.13),
           montecarlo.Device("X2", "a", "g", "c", "nmos", 0.30, 0.13)]
    assert montecarlo.estimate(two, parameters) == pytest.approx(montecarlo.estimate(one, parameters))


def test_netlist_without_devices_fails(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(f".subckt {CELL} A B Z VDD VSS\nR1 A B 1k\n.ends\n")
    with pytest.raises(StudyError, match="no MOS device"):
        montecarlo.read_devices(netlist, CELL)


# spread check and worst figures

def spread(ratio, bench=BENCH):
    return Spread(bench, "set", [], 0.01, 0.01 * ratio)


@pytest.mark.parametrize("ratios, low", [((0.301, 0.9), 0), ((0.299, 0.9), 1), ((0.9, 0.299), 1)])
def test_spread_just_past_the_factor(ratios, low):
    spreads = [spread(ratio, f"hold_{index}") for index, ratio in enumerate(ratios)]
    found, smallest = montecarlo.spread_check(spreads, 0.3)
    assert len(found) == low
    assert smallest.ratio == pytest.approx(min(ratios))


def test_no_spread_to_check_fails():
    with pytest.raises(StudyError, match="no threshold spread"):
        montecarlo.spread_check([])


@pytest.mark.parametrize("first, second", [(0.01, 0.03), (0.03, 0.01)])
def test_worst_held_figures_in_both_orders(first, second):
    values = {1: {**nominal(1), "hold_low_max": first, "hold_high_min": 1 - first},
              2: {**nominal(2), "hold_low_max": second, "hold_high_min": 1 - second}}
    table = montecarlo.summary(values)
    assert table["hold_low_max"] == 0.03
    assert table["hold_high_min"] == pytest.approx(0.97)


@pytest.mark.parametrize("delay, fails", [(0.999, 0), (1.001, 1)])
def test_delay_just_past_its_bound_fails(delay, fails):
    rows = {"delay": montecarlo.Row("delay", BENCH, "set_delay_ns", None, 1)}
    values = {1: {"set_delay_ns": delay}}
    assert len(montecarlo.failing_samples(values, rows, BENCH, {1: 11})) == fails


@pytest.mark.parametrize("level, fails", [(0.901, 0), (0.899, 1)])
def test_held_high_just_past_its_bound_fails(level, fails):
    rows = {"high": montecarlo.Row("high", BENCH, "hold_high_min", 0.9, None)}
    values = {1: {"hold_high_min": level}}
    assert len(montecarlo.failing_samples(values, rows, BENCH, {1: 11})) == fails
