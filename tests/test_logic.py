"""Parsing of the logic bench and the reset test output in krinor/logic.py."""
import pytest

from krinor import logic

EXPECTED = ["cold_n12", "ref_loss"]
GOOD = """CASE_BEGIN cold_n12
MISS 10.0 ns cold_n12: nothing serious
CASE cold_n12 pass lock_us=14.83 band=30
CASE_BEGIN ref_loss
CASE ref_loss FAIL flag_drop_periods=2.12
CASES_RUN 2
"""


def test_known_answer():
    results = logic.parse_bench(GOOD, EXPECTED)
    assert results == [("cold_n12", True, "lock_us=14.83 band=30"),
                       ("ref_loss", False, "flag_drop_periods=2.12")]


def test_model_error_fails_its_case_only():
    text = GOOD.replace("CASE cold_n12 pass", "ERROR: kr_div_model: slip\nCASE cold_n12 pass")
    results = logic.parse_bench(text, EXPECTED)
    assert [passed for _, passed, _ in results] == [False, False]
    assert results[0][2].endswith("model_errors=1")
    assert logic.parse_bench(GOOD, EXPECTED)[0][1] is True


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("CASES_RUN 2\n", ""),
    GOOD.replace("CASES_RUN 2", "CASES_RUN 3"),
    GOOD.replace("CASE ref_loss FAIL flag_drop_periods=2.12\n", ""),
    GOOD.replace("CASE ref_loss FAIL", "CASE ref_loss MAYBE"),
    GOOD.replace("CASE cold_n12 pass", "CASE cold_n13 pass"),
    GOOD.replace("CASE_BEGIN ref_loss\n", ""),
    "ERROR: stray\n" + GOOD,
    GOOD + "CASE_BEGIN extra\nCASE extra pass\nCASES_RUN 3\n",
])
def test_missing_or_garbled_bench_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_bench(text, EXPECTED)


def test_case_order_and_set_must_match():
    with pytest.raises(logic.LogicError):
        logic.parse_bench(GOOD, list(reversed(EXPECTED)))
    with pytest.raises(logic.LogicError):
        logic.parse_bench(GOOD, EXPECTED + ["t4_bracket"])


def test_reset_counts_unknown_bits():
    text = "UNKNOWN_MASK " + "0" * 30 + "1010\nRESULT tb_reset PASS checks=5 errors=0\n"
    assert logic.parse_reset(text) == 2
    clean = "UNKNOWN_MASK " + "0" * 34 + "\nRESULT tb_reset FAIL checks=5 errors=1\n"
    assert logic.parse_reset(clean) == 0


@pytest.mark.parametrize("text", [
    "",
    "RESULT tb_reset PASS checks=5 errors=0\n",
    "UNKNOWN_MASK " + "0" * 33 + "\nRESULT tb_reset PASS checks=5 errors=0\n",
    "UNKNOWN_MASK " + "0" * 32 + "x1\nRESULT tb_reset PASS checks=5 errors=0\n",
    "UNKNOWN_MASK " + "0" * 34 + "\n",
    "UNKNOWN_MASK " + "0" * 34 + "\nRESULT tb_reset PASS checks=0 errors=0\n",
    "UNKNOWN_MASK " + "0" * 34 + "\nRESULT tb_other PASS checks=5 errors=0\n",
])
def test_missing_or_garbled_reset_output_fails(text):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(text)


def test_parameter_files(tmp_path):
    good = tmp_path / "good.txt"
    lines = [f"{name} = 0.5" for name in logic.PARAMETERS]
    good.write_text("# from a run\ngroups = general\n" + "\n".join(lines) + "\n")
    groups, values = logic.read_parameters(good)
    assert groups == ["general"] and values["T_FINE"] == 0.5
    for bad_text in ["groups = general\n" + "\n".join(lines[1:]),
                     "groups = nothing\n" + "\n".join(lines),
                     "\n".join(lines),
                     "groups = general\n" + "\n".join(lines) + "\nT_EXTRA = 1",
                     "groups = general\n" + "\n".join(lines).replace("0.5", "half", 1),
                     "groups = general\nT_BASE 0.5\n"]:
        bad = tmp_path / "bad.txt"
        bad.write_text(bad_text)
        with pytest.raises(logic.LogicError):
            logic.read_parameters(bad)


def test_committed_parameter_sets_read():
    files = sorted(logic.CASE_DIR.glob("*.txt"))
    assert {path.stem for path in files} == {"typical", "slow", "fast"}
    for path in files:
        groups, values = logic.read_parameters(path)
        assert logic.expected_cases(groups)
        assert 0.0 < values["T_FINE"] < values["T_BAND"] < values["T_BASE"]
