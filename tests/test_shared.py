"""Runs that benches of one sign-off run share (abateslicer.shared)."""

import json
from concurrent.futures import ThreadPoolExecutor

import pytest

from abateslicer import shared


def writer(folder, calls, value=1):
    def produce():
        calls.append(folder)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "out.txt").write_text("made\n")
        return value
    return produce


def test_second_caller_gets_a_copy(tmp_path):
    calls = []
    store = tmp_path / "shared"
    key = shared.key_of("deck", "text")
    assert shared.once(store, key, tmp_path / "a", writer(tmp_path / "a", calls, 7)) == (7, True)
    assert shared.once(store, key, tmp_path / "b", writer(tmp_path / "b", calls, 8)) == (7, False)
    assert calls == [tmp_path / "a"]
    assert (tmp_path / "b" / "out.txt").read_text() == "made\n"
    assert str(tmp_path / "a") in (tmp_path / "b" / shared.SOURCE).read_text()


def test_other_inputs_run_again(tmp_path):
    calls = []
    store = tmp_path / "shared"
    shared.once(store, shared.key_of("deck", "one"), tmp_path / "a", writer(tmp_path / "a", calls))
    shared.once(store, shared.key_of("deck", "two"), tmp_path / "b", writer(tmp_path / "b", calls))
    assert len(calls) == 2
    assert shared.key_of("ab", "c") != shared.key_of("a", "bc")


def test_without_a_store_every_caller_runs(tmp_path):
    calls = []
    for name in "ab":
        assert shared.once(None, "k", tmp_path / name, writer(tmp_path / name, calls)) == (1, True)
    assert len(calls) == 2


def test_a_failed_run_is_not_kept(tmp_path):
    store = tmp_path / "shared"

    def fails():
        raise RuntimeError("ngspice stopped")

    with pytest.raises(RuntimeError):
        shared.once(store, "k", tmp_path / "a", fails)
    calls = []
    assert shared.once(store, "k", tmp_path / "b", writer(tmp_path / "b", calls)) == (1, True)
    assert calls == [tmp_path / "b"]


def test_callers_at_once_run_it_once(tmp_path):
    calls = []
    store = tmp_path / "shared"
    with ThreadPoolExecutor(4) as pool:
        results = list(pool.map(lambda name: shared.once(store, "k", tmp_path / name,
                                                         writer(tmp_path / name, calls, name)), "abcd"))
    assert len(calls) == 1
    assert {value for value, _ in results} == {calls[0].name}
    assert json.loads((store / "k" / shared.RESULT).read_text()) == calls[0].name


def test_comment_lines_leave_the_key_alone():
    one = "* The cells of bench lane_short\nr1 a b 1k\n"
    other = "* The cells of bench blocks\nr1 a b 1k\n"
    assert shared.key_of(shared.without_comments(one)) == shared.key_of(shared.without_comments(other))
    assert shared.without_comments("r1 a b 1k\n* note\n") != shared.without_comments("r1 a b 2k\n")
