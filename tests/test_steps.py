import pytest

from index_sigma.spice.steps import StepError, parse


def lin(start, stop, num, param="cval"):
    return {"param": param, "method": "lin", "start": start, "stop": stop, "num": num}


def log(start, stop, num, param="cval"):
    return {"param": param, "method": "log", "start": start, "stop": stop, "num": num}


# linear steps

def test_lin_runs_both_ends_in_slicap_notation():
    step = parse(lin("2p", "20p", 10))
    assert step.param == "cval" and len(step) == 10
    assert step.values[0] == 2e-12 and step.values[-1] == 20e-12
    assert step.values[1] == pytest.approx(4e-12, rel=1e-12, abs=0)


def test_lin_downward_and_mega():
    assert parse(lin("10M", "1M", 4)).values == pytest.approx((10e6, 7e6, 4e6, 1e6), rel=1e-12)


def test_num_one_runs_start_alone():
    assert parse(lin(5, 5, 1)).values == (5.0,)
    assert parse(log("1k", "1k", 1)).values == (1e3,)


def test_num_one_with_another_stop_fails():
    with pytest.raises(StepError, match="num 1 runs start only"):
        parse(lin(1, 2, 1))


@pytest.mark.parametrize("num", [0, -1])
def test_num_below_one_fails(num):
    with pytest.raises(StepError, match="at least 1"):
        parse(lin(1, 2, num))


@pytest.mark.parametrize("num", [2.0, "3", True, None])
def test_num_that_is_not_a_whole_number_fails(num):
    with pytest.raises(StepError, match="whole number"):
        parse(lin(1, 2, num))


def test_start_equal_to_stop_with_several_runs_fails():
    with pytest.raises(StepError, match="to itself takes num 1"):
        parse(lin("1k", 1000, 3))


def test_two_points_are_start_and_stop():
    assert parse(lin(-1, 1, 2)).values == (-1.0, 1.0)


# logarithmic steps

def test_log_is_geometric_and_ends_on_stop():
    step = parse(log(1, "1k", 4))
    assert step.values == pytest.approx((1, 10, 100, 1000), rel=1e-12)
    assert step.values[-1] == 1000.0


def test_log_of_negative_values_stays_negative():
    assert parse(log(-1, -100, 3)).values == pytest.approx((-1, -10, -100), rel=1e-12)


@pytest.mark.parametrize("start, stop", [(-1, 1), (0, 10), (10, 0), (1, -1)])
def test_log_through_or_from_zero_fails(start, stop):
    with pytest.raises(StepError, match="zero"):
        parse(log(start, stop, 3))


# list of values

def test_list_keeps_its_order():
    step = parse({"param": "rload", "method": "list", "values": ["10M", "1k", 5]})
    assert step.values == (10e6, 1e3, 5.0)


def test_one_value_list():
    assert parse({"param": "rload", "method": "list", "values": ["1k"]}).values == (1e3,)


def test_empty_list_fails():
    with pytest.raises(StepError, match="empty"):
        parse({"param": "rload", "method": "list", "values": []})


def test_repeated_list_value_fails():
    with pytest.raises(StepError, match="repeat 1000"):
        parse({"param": "rload", "method": "list", "values": ["1k", 1000]})


@pytest.mark.parametrize("values", ["1k", {"a": 1}, None])
def test_list_that_is_not_a_list_fails(values):
    with pytest.raises(StepError, match="must be a list"):
        parse({"param": "rload", "method": "list", "values": values})


# temperature as the param

def test_temp_is_the_temperature_in_any_case():
    assert parse(lin(-55, 125, 37, param="TEMP")).temperature
    assert parse(lin(-55, 125, 37, param="temp")).temperature
    assert not parse(lin(-55, 125, 37, param="tempco")).temperature


# garbled dictionaries

def test_none_is_an_unstepped_run():
    assert parse(None) is None


@pytest.mark.parametrize("method", ["dec", "LIN", None])
def test_unknown_method_fails(method):
    with pytest.raises(StepError, match="method must be one of"):
        parse({"param": "cval", "method": method, "start": 1, "stop": 2, "num": 2})


@pytest.mark.parametrize("missing", ["param", "start", "stop", "num"])
def test_missing_key_fails(missing):
    step = lin(1, 2, 2)
    del step[missing]
    with pytest.raises(StepError, match=f"missing: {missing}"):
        parse(step)


def test_key_of_another_method_fails():
    with pytest.raises(StepError, match="unknown: values"):
        parse({**lin(1, 2, 2), "values": [1]})


@pytest.mark.parametrize("value", ["10MEG", "1x", "", float("nan")])
def test_garbled_number_fails(value):
    with pytest.raises(StepError):
        parse(lin(value, 2, 2))


@pytest.mark.parametrize("param", ["", "c val", 3])
def test_bad_param_name_fails(param):
    with pytest.raises(StepError, match="param must be a name"):
        parse(lin(1, 2, 2, param=param))


def test_step_that_is_not_a_dictionary_fails():
    with pytest.raises(StepError, match="dictionary"):
        parse(["cval", "lin", 1, 2, 2])
