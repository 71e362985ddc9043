# ----------------------------------------------------------------------
# tech.py  Technology of a layout kit, in integer nm
# ----------------------------------------------------------------------

from __future__ import annotations

import importlib.util
import os
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parent.parent.parent
TECH_ROOT = ROOT / "tech"


class LayoutError(RuntimeError):
    """A layout that cannot be built: bad input, a missing kit, or a tool that failed."""


def known_kits() -> list[str]:
    return sorted(p.name for p in TECH_ROOT.iterdir() if (p / f"{p.name}.yaml").is_file()) if TECH_ROOT.is_dir() else []


def _module(path: Path, name: str):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class Tech:
    """A kit's technology for the generator, in nm."""

    def __init__(self, kit: str):
        folder = TECH_ROOT / kit
        path = folder / f"{kit}.yaml"
        if not path.is_file():
            raise LayoutError(f"unknown kit '{kit}': there is no technology file {path.relative_to(ROOT)} "
                              f"(known kits: {', '.join(known_kits()) or 'none'})")
        try:
            data = yaml.safe_load(path.read_text())
        except yaml.YAMLError as err:
            raise LayoutError(f"{path.relative_to(ROOT)}: not valid YAML ({err})") from None
        self.name, self.folder, self.path, self.data = kit, folder, path, data
        self.unit_um = float(data["unit_um"])
        self.mfg = self.nm(data["mfg_grid"])
        self.library = data["kit"]["library"]
        self.technology = data["kit"]["technology"]
        # lengths in nm; the metal areas (named as such in metal_rules) in nm2
        areas = {r["area"] for r in data["metal_rules"].values() if "area" in r}
        self.rules = {key: (round(float(value) / self.unit_um ** 2) if key in areas else self.nm(value))
                      for key, value in data["rules"].items()}
        self.style = {key: self.nm(value) for key, value in data["style"].items()}
        self.vias = {}
        for name, v in data["vias"].items():
            self.vias[name] = {"cut": v["cut"], "bottom": v["bottom"], "top": v["top"],
                               "size": self.rules[v["size"]], "space": self.rules[v["space"]],
                               "bottom_enc": [self.rules[r] for r in v["bottom_enc"]],
                               "top_enc": [self.rules[r] for r in v["top_enc"]]}
        self.metal_rules = {}
        for metal, r in data["metal_rules"].items():
            self.metal_rules[metal] = {key: (self.rules[name]) for key, name in r.items()}
        self.routing_grids = {}
        for name, g in data["grids"]["routing"].items():
            self.routing_grids[name] = {"vlayer": g["vlayer"], "hlayer": g["hlayer"], "via": g["via"],
                                        "vwidth": self.nm(g["vwidth"]), "hwidth": self.nm(g["hwidth"]),
                                        "track": self.nm(g["track"])}

    def nm(self, um: float) -> int:
        """A length in um as integer nm, laygo2's unit here."""
        return round(float(um) / self.unit_um)

    def layer(self, name: str, purpose: str = "drawing") -> tuple[int, int]:
        try:
            return tuple(self.data["layers"][name][purpose])
        except KeyError:
            raise LayoutError(f"{self.path.relative_to(ROOT)}: no layer {name}/{purpose}") from None

    def rule(self, name: str) -> int:
        return self.rules[name]

    def grid_pitch(self, name: str) -> tuple[int, int]:
        return tuple(self.nm(v) for v in self.data["grids"][name]["pitch"])

    # --- the kit on this machine ---
    @property
    def kit_root(self) -> Path:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise LayoutError("PDK_ROOT is not set: point it at the folder that holds "
                              f"{self.data['kit']['name']} (the kit's PCells are drawn from there)")
        root = Path(pdk) / self.data["kit"]["name"]
        if not root.is_dir():
            raise LayoutError(f"no {self.data['kit']['name']} kit at {root} (PDK_ROOT={pdk})")
        return root

    @property
    def klayout_path(self) -> Path:
        path = self.kit_root / self.data["kit"]["klayout_path"]
        if not (path / "python").is_dir():
            raise LayoutError(f"the kit has no KLayout PCell libraries at {path}/python")
        return path

    @property
    def drc_rules_file(self) -> Path:
        return self.kit_root / self.data["kit"]["drc_rules"]

    # --- laygo2 ---
    def laygo2(self, geometry):
        """(kit templates, via templates, grids) for the given PCell geometry source."""
        templates = _module(self.folder / "templates.py", f"dapsize_tech_{self.name}_templates")
        grids = _module(self.folder / "grids.py", f"dapsize_tech_{self.name}_grids")
        kit, vias = templates.load_templates(self, geometry)
        return kit, vias, grids.load_grids(self, vias), templates


def load(kit: str = "sg13g2") -> Tech:
    return Tech(kit)
