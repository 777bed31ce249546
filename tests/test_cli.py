import subprocess
import sys

import pytest

from index_sigma import studies as registry
from index_sigma.studies import (StudyError, max_capacitance, peer, power, ring, ring_sigma,
                                 round_trip, sample_step, sdf, sigma_deck, sigma_grid,
                                 sigma_off_grid, sigma_path, stepped_resistor, timed_path)

from conftest import ROOT, run_cli


# study registry

def test_every_study_module_is_registered():
    assert sorted(registry.studies()) == ["max_capacitance", "peer", "power", "ring", "ring_sigma",
                                          "round_trip", "sample_step", "sample_step_current",
                                          "sdf", "sigma_deck",
                                          "sigma_grid", "sigma_off_grid", "sigma_path",
                                          "stepped_resistor", "timed_path"]


def test_studies_share_one_error_class():
    for module in (max_capacitance, peer, power, ring, ring_sigma, round_trip, sample_step, sdf,
                   sigma_deck, sigma_grid, sigma_off_grid, sigma_path, stepped_resistor,
                   timed_path):
        assert module.StudyError is StudyError


def test_a_second_study_of_one_name_fails():
    with pytest.raises(StudyError, match="two studies are called power"):
        registry.study("power")(lambda **keywords: [])


# user mistakes

@pytest.mark.parametrize("words, message", [
    (("study", "power", "--lib", "nowhere"), "no library at nowhere"),
    (("study", "max_capacitance", "--lib", "lib", "--corner", "nokit"), "unknown corner nokit"),
    (("study", "timed_path", "--lib", "nowhere", "--corner", "tt_025C_1v80"), "no library at"),
    (("study", "power", "--corner", "tt_100C_1v80"), "runs at tt_025C_1v80 only"),
    (("study", "stepped_resistor", "--corner", "tt_025C_1v80"), "takes no corner"),
    (("study", "round_trip", "--corner", "tt_025C_1v80"), "takes no corner"),
    (("char", "--corner", "nokit", "--out", "nowhere"), "unknown corner nokit"),
    (("subset", "--lib", "nowhere", "--out", "nowhere", "--cell", "x",
      "--corner", "tt_025C_1v80"), "no such file"),
    (("study", "nokit"), "invalid choice: 'nokit'"),
    (("subset", "--corner", "tt_025C_1v80", "--out", "nowhere"), "subset needs --cell"),
    ((), "required: command"),
])
def test_a_user_mistake_prints_one_error_line_and_exits_1(capsys, words, message):
    status, error = run_cli(capsys, *words)
    assert status == 1
    assert error.startswith("error: ") and error.count("\n") == 1, error
    assert message in error


def test_the_command_line_prints_no_traceback(tmp_path):
    process = subprocess.run([sys.executable, "-m", "index_sigma", "study", "power", "--lib",
                              str(tmp_path)], cwd=ROOT, capture_output=True, text=True,
                             timeout=120)
    assert process.returncode == 1
    assert process.stderr.startswith("error: no library at") and "Traceback" not in process.stderr
