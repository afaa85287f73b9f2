import subprocess
from dataclasses import dataclass

import pytest

from gerfold import records


@dataclass
class Result:
    figure: str
    ok: bool
    listed: bool = False


def test_pending_rows_under_a_prefix(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\nfold_slice:spec:error_a1   the dummy tail\n"
                    "gerfold:model:fit.*.output_b   the top end  \n\n")
    assert records.pending(str(path), "gerfold:model:") == {"fit.*.output_b": "the top end"}
    assert list(records.pending(str(path))) == ["fold_slice:spec:error_a1", "gerfold:model:fit.*.output_b"]


def test_pending_row_without_reason_fails_under_any_prefix(tmp_path):
    path = tmp_path / "pending"
    path.write_text("gerfold:model:fit.tt_sp0.crossing_a1  listed\nfold_slice:spec:error_a1\n")
    with pytest.raises(records.RecordError, match="pending:2: fold_slice:spec:error_a1 gives no reason"):
        records.pending(str(path), "gerfold:model:")


def test_pending_missing(tmp_path):
    with pytest.raises(records.RecordError, match="No such file"):
        records.pending(str(tmp_path / "pending"))


def test_settle_marks_misses_and_names_stale_rows():
    results = [Result("slope_a1", False), Result("slope_b1", True), Result("error_a1", False)]
    listed = {"slope_*": "slow", "error_a1": "dummy", "sigma_*": "area"}
    stale = records.settle(results, listed, True, lambda result: result.figure)
    assert stale == ["sigma_*"]
    assert [result.listed for result in results] == [True, False, True]
    assert records.settle(results, listed, False, lambda result: result.figure) == []


def test_commit_outside_a_tree_fails(tmp_path):
    with pytest.raises(records.RecordError, match="can't name the commit"):
        records.commit(str(tmp_path))


def test_commit_names_changed_paths(tmp_path):
    def git(*words):
        subprocess.run(["git", *words], cwd=tmp_path, check=True, capture_output=True)
    git("init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git("add", "a.txt")
    git("-c", "user.name=t", "-c", "user.email=t@t", "commit", "-q", "-m", "one")
    head, changed = records.commit(str(tmp_path))
    assert len(head) == 40 and changed == []
    (tmp_path / "a.txt").write_text("two\n")
    assert records.commit(str(tmp_path))[1] == ["a.txt"]


def test_sha256_by_hand_and_missing(tmp_path):
    (tmp_path / "file").write_bytes(b"abc")
    assert records.sha256(str(tmp_path / "file")) == \
        "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
    with pytest.raises(records.RecordError, match="No such file"):
        records.sha256(str(tmp_path / "none"))
