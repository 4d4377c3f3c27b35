"""Technology for both layout engines, generated from the kit's own files.

Every design-rule value comes from the kit's DRC rule table
(libs.tech/klayout/tech/drc/rule_decks/sg13g2_tech_default.json); layer
numbers come from the kit's KLayout layer properties (sg13g2.lyp).  A few
values are hard-coded in sg13g2_maximal.drc and absent from the JSON
(Gat.c, Cnt.f, M1.c1, M1.d, pSD.*, ...): they are read from the deck's own
rule messages ("... = 0.18") so that nothing is typed in here either.

The template (cell height, site width, track pitch) is not a design rule: it
is the fixed frame the library must fit, taken from the kit's tech LEF.  The
x positions where a block router drops a Via1 onto Metal1 (its Metal1
x-tracks) come from the OpenROAD platform's make_tracks.tcl, the file the
block flow uses.
"""
from __future__ import annotations

import json
import os
import re
import xml.etree.ElementTree as ET
from dataclasses import dataclass, field
from pathlib import Path


class TechError(Exception):
    pass


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TechError("PDK_ROOT is not set: it must point at the folder holding ihp-sg13g2")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise TechError(f"{kit} does not exist")
    return kit


def kit_path(*parts: str) -> Path:
    return pdk_root().joinpath(*parts)


DRC_DIR = ("libs.tech", "klayout", "tech", "drc")
RULE_TABLE = DRC_DIR + ("rule_decks", "sg13g2_tech_default.json")
MAXIMAL_DECK = DRC_DIR + ("rule_decks", "sg13g2_maximal.drc")
LAYER_PROPS = ("libs.tech", "klayout", "tech", "sg13g2.lyp")
TECH_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_tech.lef")
CELL_LEF = ("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
PLATFORM = "ihp-sg13g2"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / PLATFORM
MAKE_TRACKS = PLATFORM_DIR / "make_tracks.tcl"

# Rules the engines use.  Each must be found in the rule table or the deck.
USED_RULES = [
    "Act.a", "Act.b", "Act.c", "Act.d",
    "Gat.a", "Gat.b", "Gat.c", "Gat.d", "Gat.e",
    "Cnt.a", "Cnt.b", "Cnt.c", "Cnt.d", "Cnt.e", "Cnt.f", "Cnt.g1", "Cnt.g2",
    "M1.a", "M1.b", "M1.c1", "M1.d", "M1.e", "M1.e_w", "M1.e_cr",
    "V1.a", "V1.b", "V1.c", "V1.c1",
    "M2.a", "M2.b", "M2.c", "M2.c1", "M2.d",
    "pSD.a", "pSD.b", "pSD.c", "pSD.c1", "pSD.d", "pSD.d1", "pSD.i", "pSD.j", "pSD.k",
    "NW.a", "NW.b", "NW.c", "NW.d", "NW.e", "NW.f",
    "LU.a", "LU.b",
]

# Layers the engines draw, by the kit's layer-property names.
USED_LAYERS = [
    "Activ.drawing", "GatPoly.drawing", "Cont.drawing", "pSD.drawing", "NWell.drawing",
    "Metal1.drawing", "Metal1.pin", "Metal1.text", "Via1.drawing",
    "Metal2.drawing", "Metal2.pin", "Metal2.text", "prBoundary.boundary",
]


def metal1_x_tracks(path: Path = MAKE_TRACKS) -> tuple[float, float]:
    """(offset, pitch) in um of the platform's Metal1 x-tracks: the columns on
    which the block router lands a Via1 on a cell's Metal1 pin."""
    try:
        text = path.read_text()
    except OSError as exc:
        raise TechError(f"{path}: cannot read the platform's tracks ({exc.strerror}); set FLOW_HOME") from None
    for no, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if words[:2] == ["make_tracks", "Metal1"]:
            opts = dict(zip(words[2::2], words[3::2]))
            try:
                return float(opts["-x_offset"]), float(opts["-x_pitch"])
            except (KeyError, ValueError):
                raise TechError(f"{path}:{no}: no -x_offset and -x_pitch in '{line.strip()}'") from None
    raise TechError(f"{path}: no make_tracks line for Metal1")


def _json_key(rule: str) -> str:
    # "pSD.c1" -> "pSD_c1"; metal n rules share the Mn_ keys of the table.
    m = re.fullmatch(r"M([2-5])\.(\w+)", rule)
    if m:
        return f"Mn_{m.group(2)}"
    return rule.replace(".", "_")


def _deck_values(deck_text: str) -> dict[str, float]:
    """Rule values stated in the deck's messages: output("Gat.c", "... = 0.18")."""
    out: dict[str, float] = {}
    for name, value in re.findall(r'output\("([A-Za-z0-9]+\.[A-Za-z0-9.]+)",\s*"[^"]*?=\s*([0-9.]+)"', deck_text):
        out.setdefault(name, float(value))
    return out


def _lyp_layers(lyp: Path) -> dict[str, tuple[int, int]]:
    layers = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source:
            continue
        m = re.match(r"(\d+)/(\d+)", source)
        if m:
            layers.setdefault(name.strip(), (int(m.group(1)), int(m.group(2))))
    return layers


def _lef_template(cell_lef: str, tech_lef: str) -> dict[str, float]:
    site = re.search(r"SITE\s+CoreSite.*?SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", cell_lef, re.S)
    m1 = re.search(r"LAYER\s+Metal1\s+TYPE\s+ROUTING\s*;.*?PITCH\s+([0-9.]+)", tech_lef, re.S)
    m2 = re.search(r"LAYER\s+Metal2\s+TYPE\s+ROUTING\s*;.*?PITCH\s+([0-9.]+)", tech_lef, re.S)
    if not (site and m1 and m2):
        raise TechError("the kit's tech LEF has no CoreSite or Metal1/Metal2 pitch")
    return {"site_width": float(site.group(1)), "cell_height": float(site.group(2)),
            "m1_pitch": float(m1.group(1)), "m2_pitch": float(m2.group(1))}


@dataclass
class Tech:
    rules: dict[str, float]
    sources: dict[str, str]
    layers: dict[str, tuple[int, int]]
    template: dict[str, float]
    rule_table: Path
    dbu: float = 0.001
    derived: dict[str, float] = field(default_factory=dict)
    derived_objects: dict[str, object] = field(default_factory=dict, repr=False)

    def rule(self, name: str) -> float:
        try:
            return self.rules[name]
        except KeyError:
            raise TechError(f"rule {name} is not in the technology (add it to USED_RULES)") from None

    def layer(self, name: str) -> tuple[int, int]:
        if "." not in name:
            name += ".drawing"
        try:
            return self.layers[name]
        except KeyError:
            raise TechError(f"layer {name} is not in {LAYER_PROPS[-1]}") from None

    def dump(self) -> str:
        lines = [f"# rule table: {self.rule_table}"]
        lines.append("# rule        value_um  source")
        for name in ["grid"] + USED_RULES:
            lines.append(f"{name:<12}{self.rules[name]:>9.3f}  {self.sources[name]}")
        lines.append("# layer                 gds")
        for name in USED_LAYERS:
            lines.append(f"{name:<24}{self.layers[name][0]}/{self.layers[name][1]}")
        lines.append("# template (kit tech LEF)")
        for k, v in self.template.items():
            lines.append(f"{k:<24}{v:.3f}")
        lines.append("# derived")
        for k, v in self.derived.items():
            lines.append(f"{k:<24}{v:.3f}")
        return "\n".join(lines)


def load() -> Tech:
    """Build the technology from the kit under PDK_ROOT."""
    table = kit_path(*RULE_TABLE)
    try:
        json_rules = json.loads(table.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as exc:
        raise TechError(f"{table}: cannot read the rule table ({exc})") from None
    deck = _deck_values(kit_path(*MAXIMAL_DECK).read_text())
    rules, sources = {}, {}
    for name in USED_RULES:
        key = _json_key(name)
        if key in json_rules:
            rules[name], sources[name] = float(json_rules[key]), f"{table.name}:{key}"
        elif name in deck:
            rules[name], sources[name] = deck[name], "sg13g2_maximal.drc"
        else:
            raise TechError(f"rule {name} is neither in {table} nor in the maximal deck")
    layers = _lyp_layers(kit_path(*LAYER_PROPS))
    for name in USED_LAYERS:
        if name not in layers:
            raise TechError(f"layer {name} is missing from {kit_path(*LAYER_PROPS)}")
    template = _lef_template(kit_path(*CELL_LEF).read_text(), kit_path(*TECH_LEF).read_text())
    template["tracks"] = round(template["cell_height"] / template["m1_pitch"])
    template["pin_track_offset"], template["pin_track_pitch"] = metal1_x_tracks()
    if "grid" not in json_rules:
        raise TechError(f"{table}: no manufacturing grid")
    rules["grid"], sources["grid"] = float(json_rules["grid"]), f"{table.name}:grid"
    tech = Tech(rules=rules, sources=sources, layers=layers, template=template, rule_table=table)
    tech.derived = derive(tech)
    return tech


def derive(t: Tech) -> dict[str, float]:
    """Dimensions the generators build from the rules."""
    r = t.rule
    d = {}
    d["contacted_gate_pitch"] = r("Gat.a") + 2 * r("Cnt.f") + r("Cnt.a")
    d["uncontacted_gate_pitch"] = r("Gat.a") + r("Gat.b")
    d["tie_activ_width"] = r("Cnt.a") + 2 * r("Cnt.c")
    d["poly_pad"] = r("Cnt.a") + 2 * r("Cnt.d")
    d["m1_pitch_min"] = r("M1.a") + r("M1.b")
    return d
