"""Rows of signoff/pending that excuse a failing figure of a characterisation."""

from __future__ import annotations

from pathlib import Path

PENDING = Path(__file__).resolve().parents[3] / "signoff" / "pending"


class PendingError(Exception):
    pass


def listed(key: str, pending: Path = PENDING) -> bool:
    """Whether the pending list holds a row of this key."""
    try:
        rows = pending.read_text().splitlines()
    except OSError as error:
        raise PendingError(f"cannot read {pending}: {error.strerror}") from None
    return any(row.split(maxsplit=1)[:1] == [key] for row in rows)
