from __future__ import annotations

import json
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gyrator.kit import Kit
from gyrator.layout.primitives import guard_ring, implant_around, mosfet
from gyrator.layout.shapes import Layout, Rect

SCRIPT = Path(__file__).parents[1] / "checks" / "guard_ring.py"
CELL = "rings"
GROUP_STEP_NM = 20000

Case = tuple[Path, Path, Path]
Result = subprocess.CompletedProcess[str]


def lyp(kit: Kit) -> Path:
    return kit.root / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def run(case: Case) -> Result:
    gds, groups, layers = case
    command = ["klayout", "-b", "-r", str(SCRIPT), "-rd", f"gds={gds}", "-rd", f"groups={groups}", "-rd", f"lyp={layers}"]
    return subprocess.run(command, capture_output=True, text=True, timeout=120)


def run_all(cases: dict[str, Case]) -> dict[str, Result]:
    """Every case at once, because KLayout takes seconds to start."""
    with ThreadPoolExecutor() as pool:
        futures = {name: pool.submit(run, case) for name, case in cases.items()}
    return {name: future.result() for name, future in futures.items()}


def devices(kit: Kit, kind: str) -> Layout:
    part = Layout("part", kit)
    if kind == "res_nd":
        body = Rect(0, 0, 4000, 500)
        part.add("diff.drawing", body)
        part.add("diff.res", body)
        implant_around(part, "nfet", body)
    else:
        mosfet(part, kind, 1000, 500, 2, 0, 0)
    return part


def ringed(
    layout: Layout,
    name: str,
    index: int,
    kind: str = "nfet",
    ring: str = "ptap",
    net: str = "VSS",
    label: str | None = "VSS",
    gap: bool = False,
) -> dict[str, object]:
    """Devices of one kind in a guard ring at slot `index` along x, and their entry in the groups file."""
    part = devices(layout.kit, kind)
    x = index * GROUP_STEP_NM
    layout.merge(part, x, 0)
    inner = part.bbox().moved(x, 0).grow(500)
    drawn = guard_ring(layout, ring, net, inner)
    if gap:
        layout.shapes["tap.drawing"].remove(Rect(inner.x1, inner.y0, drawn.outer.x1, inner.y1))
    if label:
        layout.pin(label, "met1", drawn.metal[0])
    box = [inner.x0 / 1000, inner.y0 / 1000, inner.x1 / 1000, inner.y1 / 1000]
    return {"name": name, "devices": kind, "ring": ring, "net": net, "box": box}


def write(directory: Path, layout: Layout, groups: list[dict[str, object]]) -> Case:
    directory.mkdir(parents=True, exist_ok=True)
    gds = directory / f"{CELL}.gds"
    layout.write_gds(str(gds))
    path = directory / f"{CELL}.groups.json"
    path.write_text(json.dumps({"cell": CELL, "units": "um", "groups": groups}))
    return gds, path, lyp(layout.kit)


def single(directory: Path, layout: Layout, group: dict[str, object]) -> Result:
    return run(write(directory, layout, [group]))


def failed(result: Result, message: str, case: str = "") -> None:
    report = f"{case}\n{result.stdout}{result.stderr}"
    assert result.returncode != 0, report
    assert message in result.stdout, report
    assert "FAIL" in result.stdout.splitlines()[-1] or "error:" in result.stdout, report


def test_intact_rings_pass(kit: Kit, tmp_path: Path) -> None:
    cases = {}
    for kind, ring, net in [("nfet", "ptap", "VSS"), ("pfet", "ntap", "VDD"), ("res_nd", "ptap", "VSS")]:
        layout = Layout(CELL, kit)
        group = ringed(layout, "core", 0, kind, ring, net, label=net)
        cases[kind] = write(tmp_path / kind, layout, [group])
    for kind, result in run_all(cases).items():
        assert result.returncode == 0, f"{kind}\n{result.stdout}{result.stderr}"
        assert result.stdout.splitlines()[-1] == f"guard rings {CELL}: pass", kind


def test_ring_with_a_side_removed_fails(kit: Kit, tmp_path: Path) -> None:
    layout = Layout(CELL, kit)
    group = ringed(layout, "core", 0, gap=True)
    failed(single(tmp_path, layout, group), "group core: FAIL, no closed tap ring")


def test_ring_on_another_net_fails(kit: Kit, tmp_path: Path) -> None:
    cases = {}
    messages = {
        "labelled VDD": "ptap ring is on net VDD, expected VSS",
        "unlabelled": "ptap ring is on no named net",
        "tied to VDD": "ptap ring joins the nets VDD, VSS",
    }
    for case in messages:
        layout = Layout(CELL, kit)
        group = ringed(layout, "core", 0, label="VDD" if case == "labelled VDD" else None if case == "unlabelled" else "VSS")
        if case == "tied to VDD":
            metal = layout.bbox(("met1.drawing",))
            layout.pin("VDD", "met1", Rect(metal.x0 - 2000, metal.y0, metal.x0 + 300, metal.y0 + 300))
        cases[case] = write(tmp_path / case.replace(" ", "_"), layout, [group])
    for case, result in run_all(cases).items():
        failed(result, messages[case], case)


def test_wrong_ring_kind_fails(kit: Kit, tmp_path: Path) -> None:
    # the ntap ring's n-well covers its inside, so the nfets drawn there read as pfets
    drawn = {
        "ntap drawn": ("nfet", "ntap", "ptap", "no nfet devices found in its box"),
        "ntap listed": ("nfet", "ntap", "ntap", "nfet devices need a ptap ring"),
        "ptap drawn": ("pfet", "ptap", "ntap", "ring is ptap, expected ntap"),
    }
    cases = {}
    for case, (kind, ring, listed, _) in drawn.items():
        layout = Layout(CELL, kit)
        group = ringed(layout, "core", 0, kind, ring, "VSS")
        group["ring"] = listed
        cases[case] = write(tmp_path / case.replace(" ", "_"), layout, [group])
    for case, result in run_all(cases).items():
        failed(result, drawn[case][3], case)


def test_box_without_devices_fails(kit: Kit, tmp_path: Path) -> None:
    layout = Layout(CELL, kit)
    good = ringed(layout, "core", 0)
    empty = dict(good, name="empty", box=[100.0, 100.0, 110.0, 110.0])
    result = run(write(tmp_path, layout, [good, empty]))
    failed(result, "group empty: FAIL, no nfet devices found in its box")
    assert "group core: pass" in result.stdout


def test_device_outside_every_group_fails(kit: Kit, tmp_path: Path) -> None:
    layout = Layout(CELL, kit)
    group = ringed(layout, "core", 0)
    layout.merge(devices(kit, "nfet"), GROUP_STEP_NM, 0)
    result = single(tmp_path, layout, group)
    failed(result, "lies in no nfet group's box")
    assert "group core: pass" in result.stdout
    assert result.stdout.splitlines()[-1] == f"guard rings {CELL}: FAIL (2 devices outside every group)"


def test_one_bad_group_fails_in_either_order(kit: Kit, tmp_path: Path) -> None:
    layout = Layout(CELL, kit)
    groups = {"good": ringed(layout, "good", 0), "bad": ringed(layout, "bad", 1, gap=True)}
    orders = [("good", "bad"), ("bad", "good")]
    cases = {"_".join(order): write(tmp_path / "_".join(order), layout, [groups[name] for name in order]) for order in orders}
    for order, result in run_all(cases).items():
        failed(result, f"guard rings {CELL}: FAIL (1 group)", order)
        assert "group good: pass" in result.stdout
        assert "group bad: FAIL, no closed tap ring" in result.stdout


def test_unusable_inputs_fail(kit: Kit, tmp_path: Path) -> None:
    messages = {
        "no gds": "rings.gds is missing",
        "no groups file": "rings.groups.json is missing",
        "no lyp": "layer file",
        "garbage gds": "cannot be read",
        "garbled groups file": "is not valid JSON",
        "no box": "lacks the key 'box'",
        "unknown devices kind": "unknown devices kind 'nmos'",
        "unknown ring kind": "unknown ring kind 'nwell'",
        "empty group list": "has no groups",
        "unknown cell": "has no cell 'missing'",
    }
    edits = {
        "no box": lambda data: data["groups"][0].pop("box"),
        "unknown devices kind": lambda data: data["groups"][0].update(devices="nmos"),
        "unknown ring kind": lambda data: data["groups"][0].update(ring="nwell"),
        "empty group list": lambda data: data.update(groups=[]),
        "unknown cell": lambda data: data.update(cell="missing"),
    }
    cases = {}
    for case in messages:
        layout = Layout(CELL, kit)
        gds, groups, layers = write(tmp_path / case.replace(" ", "_"), layout, [ringed(layout, "core", 0)])
        if case == "no gds":
            gds.unlink()
        elif case == "no groups file":
            groups.unlink()
        elif case == "no lyp":
            layers = tmp_path / "missing.lyp"
        elif case == "garbage gds":
            gds.write_bytes(bytes(range(256)) * 4)
        elif case == "garbled groups file":
            groups.write_text(groups.read_text()[:-10])
        else:
            data = json.loads(groups.read_text())
            edits[case](data)
            groups.write_text(json.dumps(data))
        cases[case] = (gds, groups, layers)
    for case, result in run_all(cases).items():
        failed(result, "guard rings: error: ", case)
        assert messages[case] in result.stdout, f"{case}\n{result.stdout}"
        assert len(result.stdout.splitlines()) == 1, f"{case}\n{result.stdout}"
