"""The sized design: what the view writers and benches read, and nothing else."""

from __future__ import annotations

import json
from dataclasses import asdict, dataclass
from pathlib import Path
from typing import Any


VDD = 1.8
SLICES = 4
CODES = tuple(range(SLICES))
MIDDLE_CODE = 1
# every unit is drawn in whole fingers of the tables' width: the kit's models are binned by
# width, and between bins gds moves by up to four times and VGS by tens of mV
FINGER_NM = 5000
UNITS = 2


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class Size:
    """One unit of a matched device (each device is drawn as UNITS units): its width over all nf fingers."""

    w_nm: int
    l_nm: int
    nf: int

    def times(self, scale: int) -> Size:
        """The same density at `scale` times the width and length, in `scale` times the fingers."""
        return Size(self.w_nm * scale, self.l_nm * scale, self.nf * scale)


@dataclass(frozen=True)
class TransconductorSizes:
    slices: int
    pair: Size
    tail: Size
    mirror: Size
    pair_device: str


@dataclass(frozen=True)
class OutputStageSizes:
    """cy_f is a cap_mim_m3_1 from Y to VDD, none at 0."""

    ncascode: Size
    pmirror: Size
    pcascode: Size
    cy_f: float


@dataclass(frozen=True)
class BufferSizes:
    """The W buffer: a flipped voltage follower whose source device carries current_a; cx_f is a
    cap_mim_m3_1 from X to VSS, none at 0."""

    kind: str
    current_a: float
    follower: Size
    shunt: Size
    source: Size
    cx_f: float


@dataclass(frozen=True)
class ReferenceSizes:
    """The constant-gm reference: a diode of one pair finger against `ratio` of them with Rb in their
    sources, over an n mirror, with Rb as equal segments of n+ diffusion. rb_off_a is the junction
    current of every segment to the substrate with EN low at ff and 85 C, from the bias run.
    unit_n is the n unit at a pair finger's scale, for the devices whose current sets no part of Leq,
    and keeper is the long pfet that holds the start-up node up while NG is low."""

    current_a: float
    ratio: int
    pfet: Size
    nfet: Size
    rb_ohm: float
    rb_segments: int
    rb_w_nm: int
    rb_l_nm: int
    rb_off_a: float
    switch_n: Size
    switch_p: Size
    unit_n: Size
    keeper: Size


@dataclass(frozen=True)
class MirrorSizes:
    """Copies of the reference: units of its nfet into the tail line, units of its pfet into the VCN
    generator and a local diode NL, units at a pair finger's scale from NL into the VCP generator, and
    the self-cascode stacks. The VCP generator is vcp_columns diodes and stacks side by side.
    precharge is the diode and switch that bring Z down to one follower VGS above REF while the bias
    lines settle."""

    tail_copies: int
    vcp_copies: int
    vcn_copies: int
    vcn_stack: int
    vcp_stack: int
    vcp_columns: int
    stack: Size
    precharge: Size


@dataclass(frozen=True)
class PassiveSizes:
    """R2 as r2_segments equal res_xhigh_po_0p35 segments in parallel from W to IN, and C2 as one square cap_mim_m3_1."""

    r2_segments: int
    r2_w_nm: int
    r2_l_nm: int
    c2_side_nm: int


@dataclass(frozen=True)
class Bias:
    """Levels at one corner for benches with ideal sources: REF is the same at every corner."""

    corner: str
    ref_v: float
    z_v: float
    vcn_v: float
    vcp_v: float


@dataclass(frozen=True)
class Design:
    name: str
    kit: str
    status: str
    generator: str
    input: str
    r2_ohm: float
    c2_f: float
    cz_f: float
    # the sigma of Leq at the middle code that the sizing predicts under mismatch, in %
    leq_sigma_pct: float
    tail_a: float
    transconductor: TransconductorSizes
    output_stage: OutputStageSizes
    buffer: BufferSizes
    reference: ReferenceSizes
    mirrors: MirrorSizes
    passives: PassiveSizes
    bias: tuple[Bias, ...]

    def to_json(self) -> str:
        return json.dumps(asdict(self), indent=2) + "\n"

    def at(self, corner: str) -> Bias:
        for level in self.bias:
            if level.corner == corner:
                return level
        raise DesignError(f"design {self.name} has no bias levels for corner {corner!r}")


KINDS = {int: "an integer", float: "a number", str: "a string", dict: "a table", list: "a list"}


def _field(data: Any, key: str, kind: type, where: str) -> Any:
    if not isinstance(data, dict):
        raise DesignError(f"{where}: expected a table, found {type(data).__name__}")
    if key not in data:
        raise DesignError(f"{where}: missing {key}")
    value = data[key]
    wrong = isinstance(value, bool) or not isinstance(value, int if kind is int else (int, float) if kind is float else kind)
    if wrong:
        raise DesignError(f"{where}.{key}: expected {KINDS[kind]}, found {value!r}")
    if kind in (int, float) and value <= 0:
        raise DesignError(f"{where}.{key}: must be positive, found {value}")
    if kind is str and not value:
        raise DesignError(f"{where}.{key}: empty")
    return float(value) if kind is float else value


def _capacitance(data: Any, key: str, where: str) -> float:
    if not isinstance(data, dict) or key not in data:
        raise DesignError(f"{where}: missing {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0 or value == float("inf"):
        raise DesignError(f"{where}.{key}: expected a capacitance of zero or more, found {value!r}")
    return float(value)


def _size(data: Any, where: str) -> Size:
    return Size(**{key: _field(data, key, int, where) for key in ("w_nm", "l_nm", "nf")})


def _bias(data: Any, where: str) -> Bias:
    corner = _field(data, "corner", str, where)
    return Bias(corner, *(_field(data, key, float, f"{where} ({corner})") for key in ("ref_v", "z_v", "vcn_v", "vcp_v")))


def from_dict(data: Any, source: str) -> Design:
    core = _field(data, "transconductor", dict, source)
    where = f"{source}: transconductor"
    sizes = TransconductorSizes(
        slices=_field(core, "slices", int, where),
        pair=_size(_field(core, "pair", dict, where), f"{where}.pair"),
        tail=_size(_field(core, "tail", dict, where), f"{where}.tail"),
        mirror=_size(_field(core, "mirror", dict, where), f"{where}.mirror"),
        pair_device=_field(core, "pair_device", str, where),
    )
    stage = _field(data, "output_stage", dict, source)
    where = f"{source}: output_stage"
    ncascode, pmirror, pcascode = (_size(_field(stage, key, dict, where), f"{where}.{key}") for key in ("ncascode", "pmirror", "pcascode"))
    output = OutputStageSizes(ncascode, pmirror, pcascode, _capacitance(stage, "cy_f", where))
    part = _field(data, "buffer", dict, source)
    where = f"{source}: buffer"
    kind = _field(part, "kind", str, where)
    if kind != "follower":
        raise DesignError(f"{where}.kind: unknown buffer {kind!r}")
    follower, shunt, source_device = (_size(_field(part, key, dict, where), f"{where}.{key}") for key in ("follower", "shunt", "source"))
    buffer = BufferSizes(kind, _field(part, "current_a", float, where), follower, shunt, source_device, _capacitance(part, "cx_f", where))
    part = _field(data, "reference", dict, source)
    where = f"{source}: reference"
    reference = ReferenceSizes(
        current_a=_field(part, "current_a", float, where),
        ratio=_field(part, "ratio", int, where),
        pfet=_size(_field(part, "pfet", dict, where), f"{where}.pfet"),
        nfet=_size(_field(part, "nfet", dict, where), f"{where}.nfet"),
        rb_ohm=_field(part, "rb_ohm", float, where),
        rb_segments=_field(part, "rb_segments", int, where),
        rb_w_nm=_field(part, "rb_w_nm", int, where),
        rb_l_nm=_field(part, "rb_l_nm", int, where),
        rb_off_a=_field(part, "rb_off_a", float, where),
        switch_n=_size(_field(part, "switch_n", dict, where), f"{where}.switch_n"),
        switch_p=_size(_field(part, "switch_p", dict, where), f"{where}.switch_p"),
        unit_n=_size(_field(part, "unit_n", dict, where), f"{where}.unit_n"),
        keeper=_size(_field(part, "keeper", dict, where), f"{where}.keeper"),
    )
    part = _field(data, "mirrors", dict, source)
    where = f"{source}: mirrors"
    counts = {key: _field(part, key, int, where) for key in ("tail_copies", "vcp_copies", "vcn_copies", "vcn_stack", "vcp_stack", "vcp_columns")}
    mirrors = MirrorSizes(
        **counts, stack=_size(_field(part, "stack", dict, where), f"{where}.stack"),
        precharge=_size(_field(part, "precharge", dict, where), f"{where}.precharge"),
    )
    part = _field(data, "passives", dict, source)
    passives = PassiveSizes(*(_field(part, key, int, f"{source}: passives") for key in ("r2_segments", "r2_w_nm", "r2_l_nm", "c2_side_nm")))
    levels = tuple(_bias(entry, f"{source}: bias") for entry in _field(data, "bias", list, source))
    if not levels:
        raise DesignError(f"{source}: bias: no corner")
    return Design(
        name=_field(data, "name", str, source),
        kit=_field(data, "kit", str, source),
        status=_field(data, "status", str, source),
        generator=_field(data, "generator", str, source),
        input=_field(data, "input", str, source),
        r2_ohm=_field(data, "r2_ohm", float, source),
        c2_f=_field(data, "c2_f", float, source),
        cz_f=_field(data, "cz_f", float, source),
        leq_sigma_pct=_field(data, "leq_sigma_pct", float, source),
        tail_a=_field(data, "tail_a", float, source),
        transconductor=sizes,
        output_stage=output,
        buffer=buffer,
        reference=reference,
        mirrors=mirrors,
        passives=passives,
        bias=levels,
    )


def load(path: Path) -> Design:
    try:
        text = path.read_text()
    except OSError as error:
        raise DesignError(f"cannot read design {path}: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: not JSON ({error.msg} at line {error.lineno})") from None
    return from_dict(data, str(path))
