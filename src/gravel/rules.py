# Rule table loader
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType

import yaml

from gravel import ROOT

RULES_FILE = ROOT / "rules" / "sg13g2_rules.yaml"

# Keys that the build, the flow or the tests read; a table without one is refused on loading
REQUIRED = (
    # Contacts
    "cont_size", "cont_space", "activ_over_cont", "poly_over_cont", "cont_poly_to_activ",
    "gate_to_cont", "narrow_gate_to_cont",

    # Poly and Activ
    "poly_endcap", "poly_to_activ", "poly_space", "poly_width", "activ_width", "activ_space",

    # Metal1 and Via1
    "metal1_over_cont", "metal1_endcap", "metal1_width", "metal1_space", "metal1_area",
    "via1_size", "metal1_over_via1", "metal1_endcap_via1",

    # Implant and well
    "psd_over_pactiv", "psd_over_ptap", "psd_to_nactiv", "psd_to_ntap", "psd_over_pgate",
    "psd_width", "psd_space", "nwell_over_pactiv", "nwell_to_nactiv", "nwell_over_ntap",
    "nwell_to_ptap",

    # Grid and latch-up
    "epsilon", "grid", "latch_up_ntap", "latch_up_ptap",
)


class RulesError(ValueError):
    pass


@dataclass(frozen=True)
class Rules:
    values: dict

    def __getattr__(self, name):
        try:
            return self.values[name]
        except KeyError:
            raise AttributeError(f"rule table has no key {name}") from None


def load_rules(path=RULES_FILE):
    path = Path(path).resolve()
    stamp = path.stat().st_mtime_ns if path.is_file() else None
    return _load(str(path), stamp)


# Keyed by modification time, so a rewritten table is read again
@lru_cache(maxsize=8)
def _load(path, stamp):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"rule table not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise RulesError(f"{path}: not YAML ({error})") from None
    if not isinstance(data, dict) or not isinstance(data.get("rules"), dict):
        raise RulesError(f"{path}: no 'rules' mapping")

    values = {}
    for name, row in data["rules"].items():
        if not isinstance(row, dict) or "value" not in row:
            raise RulesError(f"{path}: rule {name} has no value")
        value = row["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise RulesError(f"{path}: rule {name} is not numeric: {value!r}")
        values[name] = float(value)

    # Refuse a table that lacks a key some stage reads, before anything is drawn
    missing = [name for name in REQUIRED if name not in values]
    if missing:
        raise RulesError(f"{path}: rule table has no {', '.join(missing)}; regenerate it with make rules")
    return Rules(MappingProxyType(values))
