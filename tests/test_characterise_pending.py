from __future__ import annotations

from pathlib import Path

import pytest

from gyrator.characterise import block, pending
from gyrator.characterise.block import BlockError, Compared


def rows(tmp_path: Path, text: str) -> Path:
    path = tmp_path / "pending"
    path.write_text(text)
    return path


KEY = "miss:block_ioff"


def test_a_key_is_listed_only_as_the_first_word_of_a_row(tmp_path: Path) -> None:
    listed = rows(tmp_path, "miss:other    text\nmiss:block_ioff    the block's ioff is off the tool\n")
    assert pending.listed(KEY, listed)
    assert not pending.listed(KEY, rows(tmp_path, "miss:block_ioff_old    text\nmiss:other    miss:block_ioff\n"))
    with pytest.raises(pending.PendingError, match="cannot read"):
        pending.listed(KEY, tmp_path / "none")


def test_the_committed_list_is_read() -> None:
    assert pending.listed("miss:vcp_settling_law")


def test_a_block_figure_past_its_bound_counts_as_listed_only_with_its_row(tmp_path: Path, monkeypatch: pytest.MonkeyPatch) -> None:
    monkeypatch.setattr(block, "MISSES", {"ioff": KEY})
    # 12.45 nA against a tool's 0.783 nA, and 1.09 nA inside 40% of it
    far, near = Compared("ioff", "ff_hot", 12.45e-9, 0.783e-9), Compared("ioff", "ff_hot", 1.09e-9, 0.783e-9)
    with_row = rows(tmp_path, f"{KEY}    text\n")
    assert far.listed(with_row) and not near.listed(with_row) and near.passed
    assert not far.listed(rows(tmp_path, "miss:other    text\n"))
    assert not Compared("idd", "tt", 2e-4, 1e-4).listed(with_row)
    with pytest.raises(BlockError, match="cannot read"):
        far.listed(tmp_path / "none")
