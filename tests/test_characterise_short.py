from __future__ import annotations

import json
from pathlib import Path

import pytest

from gyrator import cli
from gyrator.characterise import short
from gyrator.characterise.short import Binding, ShortError
from gyrator.design import CODES

RUN = "gyrator characterise build/design/grounded_inductor.json on 2026-12-26"


def test_written_record_reads_back(tmp_path: Path) -> None:
    bindings = [Binding("diode loop margin", "sf_cold", 0, "58.7 deg"), Binding("kicks", "ff_hot", 0, "0.533 mV at Z")]
    short.write(tmp_path / "runs" / "characterise.json", RUN, bindings)
    record = short.read(tmp_path / "runs" / "characterise.json")
    assert record == short.Record(RUN, tuple(bindings))
    with pytest.raises(ShortError, match="no check"):
        short.write(tmp_path / "empty.json", RUN, [])


def write(tmp_path: Path, body: object) -> Path:
    path = tmp_path / "record.json"
    path.write_text(json.dumps(body))
    return path


GOOD = {"check": "kicks", "corner": "ff_hot", "code": 0, "figure": "0.5 mV"}


@pytest.mark.parametrize(
    "body, told",
    [
        ({"bindings": [GOOD]}, "no run or no bindings"),
        ({"run": RUN, "bindings": []}, "no binding"),
        ({"run": RUN, "bindings": [{"check": "kicks", "corner": "ff_hot", "code": 0}]}, "binding 1 is garbled"),
        ({"run": RUN, "bindings": [dict(GOOD, corner="ff_warm")]}, "corner 'ff_warm'"),
        ({"run": RUN, "bindings": [GOOD, dict(GOOD, code=4)]}, "binding 2 names code 4"),
        ({"run": RUN, "bindings": [dict(GOOD, code="0")]}, "names code '0'"),
        ({"run": RUN, "bindings": [dict(GOOD, code=True)]}, "names code True"),
    ],
)
def test_a_garbled_record_fails(tmp_path: Path, body: object, told: str) -> None:
    with pytest.raises(ShortError, match=told):
        short.read(write(tmp_path, body))


def test_a_missing_or_unparsed_record_fails(tmp_path: Path) -> None:
    with pytest.raises(ShortError, match="no record of a full run"):
        short.read(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text('{"run": "x", ')
    with pytest.raises(ShortError, match="not JSON"):
        short.read(tmp_path / "bad.json")


@pytest.mark.parametrize("reverse", [False, True])
def test_plan_takes_tt_at_every_code_and_each_binding_in_either_order(reverse: bool) -> None:
    bindings = [
        Binding("buffer loop margin", "ss_cold", 3, ""),
        Binding("diode loop margin", "sf_cold", 0, ""),
        Binding("port loop margin", "ss_cold", 3, ""),
        Binding("beta against the tool", "ss_cold", 0, ""),
        Binding("leq_hand against the tool", "tt", 0, ""),
    ]
    planned = short.plan(tuple(reversed(bindings) if reverse else bindings))
    assert planned == {"tt": CODES, "ss_cold": (0, 3), "sf_cold": (0,)}
    assert list(planned) == ["tt", "ss_cold", "sf_cold"]


def test_section_names_the_run_and_what_runs() -> None:
    record = short.Record(RUN, (Binding("kicks", "ff_hot", 0, "0.533 mV at Z"),))
    told = short.described(short.plan(record.bindings))
    assert told == "tt at codes 0, 1, 2, 3; ff_hot at code 0"
    text = short.section(record, "gyrator characterise", {"kicks": told})
    assert RUN in text and "| kicks | ff_hot | 0 | 0.533 mV at Z |" in text
    assert "| kicks | tt at codes 0, 1, 2, 3; ff_hot at code 0 |" in text


CASES = Path(__file__).parent / "cases"


@pytest.mark.parametrize(
    "command, extra, told",
    [
        ("characterise", ["--short", "record.json", "--corners", "tt"], "give no --corners"),
        ("characterise-bias", ["--record", "record.json", "--corners", "tt"], "--record takes a run of every corner"),
        ("characterise-bias", ["--record", "record.json", "--short", "record.json"], "--record takes a run of every corner"),
        ("characterise", ["--short", "none.json"], "no record of a full run"),
    ],
)
def test_the_commands_refuse_a_short_form_they_cannot_run(
    tmp_path: Path, capsys: pytest.CaptureFixture[str], command: str, extra: list[str], told: str
) -> None:
    args = [a if not a.endswith(".json") else str(tmp_path / a) for a in extra]
    assert cli.main([command, str(CASES / "design_default.json"), "--work", str(tmp_path / "work"), *args]) == 2
    assert told in capsys.readouterr().err
    assert not (tmp_path / "record.json").exists()
