"""sky130A read from its own files under PDK_ROOT."""

from __future__ import annotations

import re
from pathlib import Path

from gyrator.kit import Kit, KitError, Pelgrom

LAYER_NAME = re.compile(r"<name>\s*([A-Za-z0-9_]+)\.([A-Za-z0-9_]+)\s*-\s*(\d+)/(\d+)\s*</name>")
RULE = re.compile(r'output\("([^"]+)",\s*"([^"]*)"\)')
RULE_VALUE = re.compile(r":\s*([0-9]*\.?[0-9]+)\s*(um²|um)\s*$")
GRID = re.compile(r"\.ongrid\(([0-9.]+)\)")
MAGIC_MESSAGE = re.compile(r'"([^"]*)"')
MAGIC_TAG = re.compile(r"\(([\w./]+)\)\s*$")
MAGIC_KINDS = ("width", "spacing", "surround", "overhang", "extend", "area")
MISMATCH_PARAM = re.compile(r"^\+\s*(sw_mm_\w+)\s*=\s*([0-9.eE+-]+)", re.MULTILINE)
NUMBER = r"([0-9.]+)"
NFET_SHAPE = re.compile(
    rf"delvto = \{{swx_vth\*\({NUMBER}\*{NUMBER}/l\+{NUMBER}\)\*\({NUMBER}\*{NUMBER}/w\+{NUMBER}\)\*\({NUMBER}\*{NUMBER}/\(w\*l\)\+{NUMBER}\)\}}"
)
# the kit's parameter of each device's mismatch: the nfet's threshold, the pfet's, and the xhigh_po body
MISMATCH = {
    "nfet": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "r2": "sw_mm_sky130_fd_pr__res_xhigh_po",
}
MIM_PARAM = re.compile(r"^\.param\s+sw_cap_mim_(ca|dw)\s*=\s*\{\s*([0-9.eE+-]+?)\s*\+", re.MULTILINE)

DEVICES = {
    "nfet": "sky130_fd_pr__nfet_01v8",
    "pfet": "sky130_fd_pr__pfet_01v8",
    "nfet_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "pfet_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "mim": "sky130_fd_pr__cap_mim_m3_1",
    "r2": "sky130_fd_pr__res_xhigh_po_0p35",
    "rb": "sky130_fd_pr__res_generic_nd",
}

def parse_mim(text: str, source: str) -> dict[str, int]:
    """cap_mim_m3_1 at its nominal corner: C = ca (w + dw)(l + dw), ca in aF/um2 and dw in nm."""
    found = {m.group(1): float(m.group(2)) for m in MIM_PARAM.finditer(text)}
    if set(found) != {"ca", "dw"}:
        raise KitError(f"{source}: no sw_cap_mim_ca and sw_cap_mim_dw")
    return {"mim_af_um2": round(found["ca"] * 1e18), "mim_dw_nm": round(found["dw"] * 1e9)}


# every pfet_01v8 at 0.25 um or more: a 0.15 um one leaks about 40 nA per um at ff and 85 C
EXTRAS = {"pfet_min_l_nm": 250}


def subckt_of(text: str, name: str, source: str) -> str:
    found = re.search(rf"^\s*\.subckt\s+{name}\s.*?^\s*\.ends", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise KitError(f"{source}: no subcircuit {name}")
    return found.group(0)


def parse_pelgrom(globals_text: str, fets: str, resistors: str, source: str) -> dict[str, Pelgrom]:
    """Mismatch of the devices the sizing matches: the kit's coefficients, and the nfet's shape, which
    scales its whole threshold shift. res_generic_nd has none, and one found there is an error."""
    values = dict(MISMATCH_PARAM.findall(globals_text))
    missing = [name for name in MISMATCH.values() if name not in values]
    if missing:
        raise KitError(f"{source}: no {', '.join(missing)}")
    found = {role: Pelgrom(float(values[name])) for role, name in MISMATCH.items()}
    shape = NFET_SHAPE.search(subckt_of(fets, DEVICES["nfet"], source))
    if not shape:
        raise KitError(f"{source}: the delvto of {DEVICES['nfet']} is not of the shape read here")
    n = [float(v) for v in shape.groups()]
    found["nfet"] = Pelgrom(found["nfet"].coefficient, (n[0] * n[1], n[2], n[3] * n[4], n[5], n[6] * n[7], n[8]))
    if "MC_MM_SWITCH" in subckt_of(resistors, DEVICES["rb"], source):
        raise KitError(f"{source}: {DEVICES['rb']} has a mismatch model, which the sizing does not read")
    return found


def parse_layers(text: str, source: str) -> dict[str, tuple[int, int]]:
    layers: dict[str, tuple[int, int]] = {}
    for match in LAYER_NAME.finditer(text):
        name = f"{match.group(1)}.{match.group(2)}"
        layers.setdefault(name, (int(match.group(3)), int(match.group(4))))
    if not layers:
        raise KitError(f"{source}: no layer names found")
    return layers


def parse_rules(text: str, source: str) -> tuple[dict[str, int], int]:
    """Rule values in nm (nm2 for areas), read from the messages of the KLayout deck.

    A rule that the deck states twice keeps its larger value.
    """
    rules: dict[str, int] = {}
    for match in RULE.finditer(text):
        value = RULE_VALUE.search(match.group(2))
        if not value:
            continue
        scale = 1e6 if value.group(2) == "um²" else 1e3
        number = round(float(value.group(1)) * scale)
        name = match.group(1)
        rules[name] = max(number, rules.get(name, number))
    grids = {round(float(g) * 1000) for g in GRID.findall(text)}
    if not rules:
        raise KitError(f"{source}: no rule values found")
    if len(grids) != 1:
        raise KitError(f"{source}: expected one manufacturing grid, found {sorted(grids)}")
    return rules, grids.pop()


def parse_magic_rules(text: str, source: str) -> dict[str, int]:
    """Rules of Magic's DRC section that name one rule, in nm (nm2 for areas).

    Magic draws contacts with their surround, so these are used only for rules that
    the KLayout deck lacks, such as the one-sided diffusion enclosure licon.5c.
    """
    start = text.find("\ndrc\n")
    end = text.find("\nend\n", start + 1)
    if start < 0 or end < 0:
        raise KitError(f"{source}: no drc section")
    rules: dict[str, int] = {}
    for line in text[start:end].replace("\\\n", " ").splitlines():
        words = line.split()
        if not words or words[0] not in MAGIC_KINDS:
            continue
        message = MAGIC_MESSAGE.search(line)
        if not message:
            continue
        tag = MAGIC_TAG.search(message.group(1))
        numbers = [int(word) for word in line[: message.start()].split() if word.isdigit()]
        if tag and numbers:
            name = tag.group(1)
            rules[name] = max(numbers[0], rules.get(name, numbers[0]))
    if not rules:
        raise KitError(f"{source}: no rule values found")
    return rules


def load(pdk_root: Path) -> Kit:
    root = pdk_root / "sky130A"
    tech = root / "libs.tech"
    paths = {
        "lyp": tech / "klayout" / "tech" / "sky130A.lyp",
        "lydrc": tech / "klayout" / "drc" / "sky130A.lydrc",
        "magic": tech / "magic" / "sky130A.tech",
        "models": tech / "combined" / "sky130.lib.spice",
        "spiceinit": tech / "combined" / "spinit",
        "caps": tech / "combined" / "continuous" / "parameters_cap_nom.spice",
        "globals": tech / "combined" / "continuous" / "models_global.spice",
        "fets": tech / "combined" / "continuous" / "models_fet.spice",
        "resistors": tech / "combined" / "continuous" / "models_resistors.spice",
    }
    for path in paths.values():
        if not path.is_file():
            raise KitError(f"sky130A file missing: {path}")
    layers = parse_layers(paths["lyp"].read_text(), str(paths["lyp"]))
    rules, grid = parse_rules(paths["lydrc"].read_text(), str(paths["lydrc"]))
    for name, value in parse_magic_rules(paths["magic"].read_text(), str(paths["magic"])).items():
        rules.setdefault(name, value)
    return Kit(
        name="sky130",
        root=root,
        grid_nm=grid,
        layers=layers,
        rules_nm=rules,
        devices=dict(DEVICES),
        models=paths["models"],
        spiceinit=paths["spiceinit"],
        extras={**EXTRAS, **parse_mim(paths["caps"].read_text(), str(paths["caps"]))},
        pelgrom=parse_pelgrom(paths["globals"].read_text(), paths["fets"].read_text(), paths["resistors"].read_text(), str(tech / "combined" / "continuous")),
    )
