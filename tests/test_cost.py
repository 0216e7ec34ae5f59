# ==============================================================================
# test_cost.py           counters of ngspice runs
# ==============================================================================

import pytest

from sigzbp import cost, measure

LOG = """Transient iterations = 22065
Transient timepoints = 5687
Accepted timepoints = 4854
Rejected timepoints = 833
Total analysis time (seconds) = 141.1
Transient iterations = 1000
Transient timepoints = 210
Accepted timepoints = 200
Rejected timepoints = 10
"""

CONTROL = """* bench
vsup vdd 0 1.8
.control
save v(out)
tran 10n 200u 0 $&tmax
wrdata a.dat v(out)
alterparam polarity = -1
reset
tran 10n 200u 0 $&tmax
.endc
.end
"""

BATCH = """* bench
vsup vdd 0 1.8
.tran 0.2n 12.5u
.meas tran x find v(vdd) at=1u
.end
"""


# ------------------------------------------------------------------ counters

def test_counters_add_up_over_the_analyses():
    assert cost.counters(LOG) == {"iterations": 23065, "accepted": 5054, "rejected": 843}


def test_a_log_without_counters_fails():
    with pytest.raises(measure.MeasureError):
        cost.counters("Total analysis time (seconds) = 1.0\n")


def test_an_ac_run_reads_its_total_iterations():
    log = "Total iterations = 37\nAccepted timepoints = 0\nRejected timepoints = 0\n"
    assert cost.counters(log)["iterations"] == 37


# ------------------------------------------------------------------ decks

def test_every_analysis_prints_its_counters():
    text = cost.instrumented(CONTROL).splitlines()
    assert text.count("rusage all") == 2
    after = text.index("tran 10n 200u 0 $&tmax") + 1
    assert text[after:after + 3] == [*cost.END_OF_RECORD, "rusage all"]
    assert text[-3:] == ["rusage all", ".endc", ".end"]


def test_the_record_s_end_comes_from_the_log_when_printed():
    log = "cost_end_s = 3.0e-04\nTransient iterations = 10\ncost_end_s = 1e-4\n"
    assert cost.simulated_in_log(log) == pytest.approx(4e-4)
    assert cost.simulated_in_log("Transient iterations = 10\n") is None
    with pytest.raises(measure.MeasureError):
        cost.simulated_in_log("cost_end_s = nan?\n")


def test_a_batch_deck_gets_a_control_section_before_its_end():
    text = cost.instrumented(BATCH).splitlines()
    assert text[-5:] == [".control", "run", "rusage all", ".endc", ".end"]


def test_simulated_time_and_periods():
    assert cost.simulated_time(CONTROL) == pytest.approx(400e-6)
    assert cost.simulated_time(BATCH) == pytest.approx(12.5e-6)
    run = cost.Cost("deck", 100.0, 400e-6, 1, 0, 1)
    assert run.periods == pytest.approx(200)
    assert run.per_period_s == pytest.approx(0.5)


@pytest.mark.parametrize("word, value", [("410u", 410e-6), ("1.85m", 1.85e-3), ("7.2us", 7.2e-6), ("2", 2.0)])
def test_spice_numbers(word, value):
    assert cost.spice_number(word) == pytest.approx(value)


def test_a_word_that_is_no_number_fails():
    with pytest.raises(measure.MeasureError):
        cost.spice_number("{tstop}")


def test_deck_and_command_runs_are_found(tmp_path):
    deck = tmp_path / "spec" / "tone" / "tt"
    command = tmp_path / "spec" / "model" / "tt"
    for folder, names in ((deck, ["run.log.cmd", "run.sp", "cells.spice"]),
                          (command, ["command.log.cmd", "ringdown.sp", "model_blocks.sp", "ringdown.cost.sp"])):
        folder.mkdir(parents=True)
        for name in names:
            (folder / name).write_text("* deck\n.end\n")
    found = {folder.parts[-2]: [deck.name for deck in decks] for folder, decks in cost.run_folders(tmp_path)}
    assert found == {"tone": ["run.sp"], "model": ["model_blocks.sp", "ringdown.sp"]}


def test_one_corner_and_its_samples(tmp_path):
    for where in ("tt", "tt_sample_1", "ss_cold", "ss_cold_sample_1", "ttx"):
        folder = tmp_path / "spec" / "supply" / where
        folder.mkdir(parents=True)
        (folder / "run.log.cmd").write_text("ngspice\n")
        (folder / "run.sp").write_text("* deck\n.end\n")
    found = sorted(folder.name for folder, _ in cost.run_folders(tmp_path, "tt"))
    assert found == ["tt", "tt_sample_1"]
    with pytest.raises(measure.MeasureError):
        cost.run_folders(tmp_path, "ff_hot")


def test_no_runs_fail(tmp_path):
    with pytest.raises(measure.MeasureError):
        cost.run_folders(tmp_path)
