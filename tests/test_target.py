from __future__ import annotations

import tomllib
from pathlib import Path

import pytest

from gyrator.sizing.target import FIELDS, Field, TargetError, from_dict, load, name_of

CASES = Path(__file__).parent / "cases"
DEFAULT = Path(__file__).parent.parent / "targets" / "grounded_inductor.toml"


def test_default_target_loads() -> None:
    target = load(DEFAULT)
    assert (target.leq_uh, target.req_kohm, target.band_mhz) == (200, 10, 2)
    assert (target.current_ua, target.time_us) == (150, 2)


@pytest.mark.parametrize(
    "case, message",
    [
        ("target_garbled.toml", "not TOML"),
        ("target_no_band.toml", "inductor.band_mhz: missing"),
        ("target_text_leq.toml", "inductor.leq_uh: expected a number in uH, found '200u'"),
        ("no_such_target.toml", "cannot read target"),
    ],
)
def test_bad_target_names_its_field(case: str, message: str) -> None:
    with pytest.raises(TargetError, match=message):
        load(CASES / case)


@pytest.mark.parametrize("field", FIELDS, ids=lambda f: f.key)
def test_each_range_just_inside_and_past(field: Field) -> None:
    data = tomllib.loads(DEFAULT.read_text())
    for value in (field.low, field.high):
        data[field.section][field.key] = value
        from_dict(data, "case")
    for value in (field.low * 0.999, field.high * 1.001):
        data[field.section][field.key] = value
        with pytest.raises(TargetError, match=f"{field.section}.{field.key}: .* is outside"):
            from_dict(data, "case")


def test_unknown_field_and_missing_section_fail() -> None:
    data = tomllib.loads(DEFAULT.read_text())
    data["inductor"]["q"] = 3
    with pytest.raises(TargetError, match="inductor.q: unknown field"):
        from_dict(data, "case")
    data = tomllib.loads(DEFAULT.read_text())
    del data["wake"]
    with pytest.raises(TargetError, match=r"wake.time_us: missing \(no \[wake\] table\)"):
        from_dict(data, "case")
    data = tomllib.loads(DEFAULT.read_text())
    data["supply"]["current_ua"] = True
    with pytest.raises(TargetError, match="supply.current_ua: expected a number"):
        from_dict(data, "case")


@pytest.mark.parametrize("name, plain", [("inductor_100uh", True), ("l-100.v2", True), ("variants/fast", False), ("../fast", False), (".fast", False), ("a b", False)])
def test_name_must_be_a_plain_file_name(name: str, plain: bool, tmp_path: Path) -> None:
    data = tomllib.loads(DEFAULT.read_text())
    data["name"] = name
    if plain:
        assert from_dict(data, "case").name == name
    else:
        with pytest.raises(TargetError, match="is not a plain file name"):
            from_dict(data, "case")
    path = tmp_path / "target.toml"
    path.write_text(f'name = "{name}"\n')
    assert name_of(path) == (name if plain else None)
    path.write_text("name = \n")
    assert name_of(path) is None
