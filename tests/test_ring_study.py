import math

import pytest

from index_sigma.studies import StudyError, ring, ring_sigma


# period bound

@pytest.mark.parametrize("predicted, passes", [(1.0999, True), (0.9001, True), (1.1001, False),
                                               (0.8999, False)])
def test_period_bound_is_ten_percent_of_the_reference(predicted, passes):
    row = ring.judge("inv_8", "tt_027C_1v80", [0.0] * 13, predicted * 1e-9, 1e-9)
    assert row["pass"] is passes
    assert row["error"] == pytest.approx(predicted - 1.0, rel=1e-9)


@pytest.mark.parametrize("predicted, simulated", [(None, 1e-9), (1e-9, math.nan), (1e-9, 0.0),
                                                  ("1e-9", 1e-9)])
def test_a_missing_or_garbled_period_raises(predicted, simulated):
    with pytest.raises(StudyError, match="period"):
        ring.judge("inv_8", "tt_027C_1v80", [0.0] * 13, predicted, simulated)


@pytest.mark.parametrize("errors", [(0.02, -0.07), (-0.07, 0.02)])
def test_worst_ring_is_the_largest_magnitude_in_both_orders(errors):
    rows = [{"error": error, "name": number} for number, error in enumerate(errors)]
    assert ring.worst(rows)["error"] == -0.07
    with pytest.raises(StudyError, match="no ring"):
        ring.worst([])


def test_cases_add_the_wire_runs_of_inv_8_at_27_c_only():
    runs = ring.cases(["inv_8", "mux2_4"], list(ring.CORNERS))
    assert [(name, wires[0], wires[1], corners) for name, wires, corners in runs] == [
        ("inv_8", 0.0, 0.0, list(ring.CORNERS)), ("mux2_4", 0.0, 0.0, list(ring.CORNERS)),
        ("inv_8", 0.005, 0.005, ["tt_027C_1v80"]), ("inv_8", 0.025, 0.005, ["tt_027C_1v80"])]
    assert len(ring.cases(["mux2_4"], ["tt_027C_1v80"])) == 1
    assert len(ring.cases(["inv_8"], ["tt_125C_1v80"])) == 1


def test_chosen_rings_and_corners():
    assert ring.chosen(None, None) == (["inv_8", "nand3_1_tied", "mux2_4"], list(ring.CORNERS))
    assert ring.chosen(["sky130_fd_sc_hd__inv_8"], ["tt_027C_1v80"]) == (["inv_8"],
                                                                          ["tt_027C_1v80"])
    with pytest.raises(StudyError, match="not tt_025C_1v80"):
        ring.chosen(None, ["tt_025C_1v80"])
    with pytest.raises(StudyError, match="no ring is made of nokit_inv"):
        ring.chosen(["nokit_inv"], None)


# period sigma

def test_spread_of_made_up_periods_by_hand():
    # mean 4: 1 and 3 lie 3 and 1 below it, 8 lies 4 above, over 4 samples
    spread = ring_sigma.spread_of([1.0, 3.0, 4.0, 8.0])
    assert spread["mean"] == 4.0
    assert spread["early"] == pytest.approx(math.sqrt(2 * (9 + 1) / 4), rel=1e-12)
    assert spread["late"] == pytest.approx(math.sqrt(2 * 16 / 4), rel=1e-12)
    assert spread["sigma"] == pytest.approx(math.sqrt((9 + 1 + 0 + 16) / 4), rel=1e-12)


@pytest.mark.parametrize("periods", [[], [1e-9], [1e-9, math.nan], [1e-9, -1e-9], [1e-9, None]])
def test_a_monte_carlo_without_spread_or_with_a_bad_sample_raises(periods):
    with pytest.raises(StudyError):
        ring_sigma.spread_of(periods)


@pytest.mark.parametrize("predicted, passes", [(1.2499, True), (0.7501, True), (1.2501, False),
                                               (0.7499, False)])
def test_sigma_bound_is_a_quarter_of_the_monte_carlo(predicted, passes):
    row = ring_sigma.judge(predicted * 1e-12, 1e-12)
    assert row["pass"] is passes


def test_a_zero_or_missing_sigma_raises():
    with pytest.raises(StudyError, match="predicted sigma"):
        ring_sigma.judge(0.0, 1e-12)
    with pytest.raises(StudyError, match="Monte Carlo sigma"):
        ring_sigma.judge(1e-12, 0.0)


# committed Monte Carlo

PERIODS = [0.688e-9 + 1e-14 * ((7 * number) % 13) for number in range(ring_sigma.SAMPLES)]


def test_committed_periods_are_read_back_as_written(tmp_path):
    path = tmp_path / ring_sigma.COMMITTED
    ring_sigma.write_committed(path, PERIODS, "python -m index_sigma study ring_sigma")
    assert path.read_text().startswith("# written by python -m index_sigma study ring_sigma\n")
    assert ring_sigma.read_committed(path) == PERIODS


def test_a_missing_garbled_short_or_stale_committed_file_raises(tmp_path):
    path = tmp_path / ring_sigma.COMMITTED
    with pytest.raises(StudyError, match="no committed ring Monte Carlo"):
        ring_sigma.read_committed(path)
    path.write_text("periods_s = [1e-9,\n")
    with pytest.raises(StudyError, match="can't be read"):
        ring_sigma.read_committed(path)
    ring_sigma.write_committed(path, PERIODS[:-1], "test")
    with pytest.raises(StudyError, match="holds 99 periods, not 100"):
        ring_sigma.read_committed(path)
    ring_sigma.write_committed(path, PERIODS, "test")
    path.write_text(path.read_text().replace("step_s = 4e-12", "step_s = 1e-12"))
    with pytest.raises(StudyError, match="other step_s than this study runs"):
        ring_sigma.read_committed(path)


@pytest.mark.parametrize("change, passes", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False),
                                            (-1.1e-6, False)])
def test_a_rerun_sample_must_give_its_committed_period(change, passes):
    rerun = [PERIODS[0], PERIODS[1] * (1 + change)]
    rows = ring_sigma.rerun_rows(PERIODS[:2], rerun)
    assert rows[0]["pass"] and rows[1]["pass"] is passes
    assert rows[1]["seed"] == 1001


# committed references

REFERENCES = {ring.key_of(name, "tt_027C_1v80", [0.0] * 13): {
    "period": period, "frequency": 1 / period, "crossings": 30, "spread": 1e-5,
    "stamp": f"{digit}" * 64}
    for name, period, digit in (("inv_8", 688.6e-12, 1), ("nand3_1_tied", 1820.8e-12, 2))}


def test_committed_references_are_read_back_as_written(tmp_path):
    path = tmp_path / ring.COMMITTED
    ring.write_committed(path, REFERENCES, "python -m index_sigma study ring")
    assert ring.read_committed(path) == REFERENCES
    assert f'stamp = "{"1" * 64}"' in path.read_text()


@pytest.mark.parametrize("stamp", [None, "", "1" * 63, "G" * 64])
def test_a_reference_without_a_stamp_is_not_written(tmp_path, stamp):
    references = {key: dict(figures) for key, figures in REFERENCES.items()}
    references[list(REFERENCES)[1]]["stamp"] = stamp
    with pytest.raises(StudyError, match=r"ring nand3_1_tied tt_027C_1v80 \(wire 0 fF at every "
                                         r"stage\) has no stamp to write"):
        ring.write_committed(tmp_path / ring.COMMITTED, references, "test")


def test_a_missing_garbled_or_stale_reference_file_raises(tmp_path):
    path = tmp_path / ring.COMMITTED
    with pytest.raises(StudyError, match="no committed ring references"):
        ring.read_committed(path)
    path.write_text("[[reference]\n")
    with pytest.raises(StudyError, match="can't be read"):
        ring.read_committed(path)
    path.write_text("# nothing\n")
    with pytest.raises(StudyError, match="holds no"):
        ring.read_committed(path)
    ring.write_committed(path, REFERENCES, "test")
    text = path.read_text()
    path.write_text(text.replace("step_s = 2e-12", "step_s = 1e-12", 1))
    with pytest.raises(StudyError, match="another window"):
        ring.read_committed(path)
    path.write_text(text.replace("period_s", "periods", 1))
    with pytest.raises(StudyError, match="incomplete or garbled"):
        ring.read_committed(path)


@pytest.mark.parametrize("stamp", ['"1111"', f'"{"1" * 65}"', f'"{"A" * 64}"', "1",
                                   f'["{"1" * 64}"]'])
def test_a_garbled_stamp_raises(tmp_path, stamp):
    path = tmp_path / ring.COMMITTED
    ring.write_committed(path, REFERENCES, "test")
    path.write_text(path.read_text().replace(f'"{"2" * 64}"', stamp))
    with pytest.raises(StudyError, match="reference 1 has a garbled stamp"):
        ring.read_committed(path)


def test_a_reference_committed_twice_raises(tmp_path):
    path = tmp_path / ring.COMMITTED
    ring.write_committed(path, REFERENCES, "test")
    text = path.read_text()
    path.write_text(text + text[text.index("[[reference]]"):])
    with pytest.raises(StudyError, match=r"reference 2: ring inv_8 tt_027C_1v80 \(wire 0 fF at "
                                         r"every stage\) is committed twice"):
        ring.read_committed(path)


# stamps of the committed references

KEYS = list(REFERENCES)
KNOWN = set(KEYS)


def test_references_with_their_current_stamps_have_no_problem():
    current = {key: figures["stamp"] for key, figures in REFERENCES.items()}
    assert ring.stamp_problems(REFERENCES, current, KNOWN) == []

    # a run cut to one ring compares that ring only
    assert ring.stamp_problems(REFERENCES, {KEYS[1]: "2" * 64}, KNOWN) == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_a_changed_stamp_is_named_by_its_ring_in_either_order(order):
    # one current stamp differs and the other is as committed, in both orders
    current = {KEYS[order[0]]: "3" * 64, KEYS[order[1]]: REFERENCES[KEYS[order[1]]]["stamp"]}
    problems = ring.stamp_problems(REFERENCES, current, KNOWN)
    name = KEYS[order[0]][0]
    assert problems == [f"ring {name} tt_027C_1v80 (wire 0 fF at every stage): committed stamp "
                        f"{REFERENCES[KEYS[order[0]]]['stamp'][:12]} differs from the current "
                        f"{'3' * 12}"]


def test_a_missing_stamp_is_named_by_its_ring():
    references = {key: dict(figures) for key, figures in REFERENCES.items()}
    references[KEYS[0]]["stamp"] = None
    current = {key: figures["stamp"] for key, figures in REFERENCES.items()}
    assert ring.stamp_problems(references, current, KNOWN) == [
        "ring inv_8 tt_027C_1v80 (wire 0 fF at every stage): no stamp committed"]


def test_a_reference_that_is_not_committed_or_not_run_has_a_problem():
    current = {key: figures["stamp"] for key, figures in REFERENCES.items()}
    wired = ring.key_of("inv_8", "tt_027C_1v80", [0.001] * 13)
    assert ring.stamp_problems(REFERENCES, {**current, wired: "4" * 64}, KNOWN | {wired}) == [
        "ring inv_8 tt_027C_1v80 (wire 1 fF at every stage): not committed"]

    # a committed reference that the study no longer runs has no current stamp
    assert ring.stamp_problems(REFERENCES, current, {KEYS[0]}) == [
        "ring nand3_1_tied tt_027C_1v80 (wire 0 fF at every stage): no current reference "
        "to stamp"]


@pytest.mark.parametrize("change, passes", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False),
                                            (-1.1e-6, False)])
def test_a_reference_run_again_must_give_its_committed_period(change, passes):
    keys = list(REFERENCES)
    rerun = {keys[0]: {"period": REFERENCES[keys[0]]["period"]},
             keys[1]: {"period": REFERENCES[keys[1]]["period"] * (1 + change)}}
    rows = ring.rerun_rows(REFERENCES, rerun)
    assert rows[0]["pass"] and rows[1]["pass"] is passes
    assert rows[1]["ring"] == "nand3_1_tied"
