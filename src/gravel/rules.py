# Rule table loader
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from types import MappingProxyType

import yaml

from gravel import ROOT

RULES_FILE = ROOT / "rules" / "sg13g2_rules.yaml"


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
    return Rules(MappingProxyType(values))
