# Row template loader
from dataclasses import dataclass
from pathlib import Path

import yaml

from gravel import ROOT
from gravel.geometry import on_grid
from gravel.rules import load_rules

TEMPLATE_FILE = ROOT / "templates" / "gravel8t.yaml"
HEIGHT_LIMIT = 3.78

REQUIRED = {
    "name": str,
    "tracks": int,
    "track_pitch": float,
    "height": float,
    "site.name": str,
    "site.width": float,
    "site.symmetry": str,
    "rails.layer": str,
    "rails.width": float,
    "rails.vss_y": float,
    "rails.vdd_y": float,
    "pin_tracks.first": int,
    "pin_tracks.last": int,
    "pin_tracks.x_offset": float,
    "nmos_band": list,
    "well_edge": float,
    "pmos_band": list,
    "gap_metal1": list,
    "gate_pad_width": float,
    "tap.policy": str,
    "tap.cell": str,
    "tap.sites": int,
    "tap.endcap": bool,
}


class TemplateError(ValueError):
    def __init__(self, key, message):
        super().__init__(f"template key {key}: {message}")
        self.key = key


@dataclass(frozen=True)
class Template:
    data: dict

    def get(self, key):
        value = self.data
        for part in key.split("."):
            value = value[part]
        return value

    name = property(lambda self: self.data["name"])
    height = property(lambda self: self.data["height"])
    track_pitch = property(lambda self: self.data["track_pitch"])
    site_width = property(lambda self: self.data["site"]["width"])
    site_name = property(lambda self: self.data["site"]["name"])
    rail_width = property(lambda self: self.data["rails"]["width"])
    vss_y = property(lambda self: self.data["rails"]["vss_y"])
    vdd_y = property(lambda self: self.data["rails"]["vdd_y"])
    nmos_band = property(lambda self: tuple(self.data["nmos_band"]))
    pmos_band = property(lambda self: tuple(self.data["pmos_band"]))
    well_edge = property(lambda self: self.data["well_edge"])
    gap_metal1 = property(lambda self: tuple(self.data["gap_metal1"]))
    gate_pad_width = property(lambda self: self.data["gate_pad_width"])
    tap_cell = property(lambda self: self.data["tap"]["cell"])
    tap_sites = property(lambda self: self.data["tap"]["sites"])

    @property
    def pin_track_ys(self):
        tracks = self.data["pin_tracks"]
        return [round(k * self.track_pitch, 6) for k in range(tracks["first"], tracks["last"] + 1)]

    def pin_track_y(self, k):
        return round(k * self.track_pitch, 6)

    def pin_x(self, n):
        return round(self.data["pin_tracks"]["x_offset"] + n * self.site_width, 6)

    @property
    def gap_track(self):
        return round(self.well_edge / self.track_pitch)


def _check_types(data):
    for key, kind in REQUIRED.items():
        value = data
        for part in key.split("."):
            if not isinstance(value, dict) or part not in value:
                raise TemplateError(key, "missing")
            value = value[part]
        if kind is float:
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise TemplateError(key, f"not a number: {value!r}")
        elif kind is list:
            if (not isinstance(value, list) or len(value) != 2
                    or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in value)):
                raise TemplateError(key, f"not a pair of numbers: {value!r}")
            if value[0] >= value[1]:
                raise TemplateError(key, f"lower edge not below upper edge: {value!r}")
        elif kind is int:
            if isinstance(value, bool) or not isinstance(value, int):
                raise TemplateError(key, f"not a whole number: {value!r}")
        elif not isinstance(value, kind):
            raise TemplateError(key, f"not a {kind.__name__}: {value!r}")


def _check_grid(data, grid):
    lengths = ["track_pitch", "height", "site.width", "rails.width", "rails.vss_y", "rails.vdd_y",
               "pin_tracks.x_offset", "well_edge", "gate_pad_width"]
    for key in lengths:
        value = Template(data).get(key)
        if not on_grid(value, grid):
            raise TemplateError(key, f"{value} is off the {grid} um grid")
    for key in ("nmos_band", "pmos_band", "gap_metal1"):
        for value in data[key]:
            if not on_grid(value, grid):
                raise TemplateError(key, f"{value} is off the {grid} um grid")


def via1_landing(rules):
    """Metal1 landing of a Via1, (narrow side, long side)."""
    return (rules.via1_size + 2 * rules.metal1_over_via1,
            rules.via1_size + 2 * rules.metal1_endcap_via1)


def clearances(template, rules):
    """Clearances of a band-filling device at each band edge, (key, name, value, limit)."""
    rail_half = template.rail_width / 2
    vss_top = template.vss_y + rail_half
    vdd_bottom = template.vdd_y - rail_half
    n_low, n_high = template.nmos_band
    p_low, p_high = template.pmos_band
    gap_low, gap_high = template.gap_metal1
    edge = template.well_edge
    rows = [
        ("nmos_band", "NMOS strap to VSS rail", n_low - vss_top, rules.metal1_space),
        ("pmos_band", "PMOS strap to VDD rail", vdd_bottom - p_high, rules.metal1_space),
        ("gap_metal1", "NMOS strap to gap Metal1", gap_low - n_high, rules.metal1_space),
        ("gap_metal1", "gap Metal1 to PMOS strap", p_low - gap_high, rules.metal1_space),
        ("well_edge", "N+ Activ to NWell", edge - n_high, rules.nwell_to_nactiv),
        ("well_edge", "N+ Activ to pSD", edge - n_high, rules.psd_to_nactiv),
        ("well_edge", "NWell over P+ Activ", p_low - edge, rules.nwell_over_pactiv),
        ("well_edge", "pSD over P+ Activ", p_low - edge, rules.psd_over_pactiv),
        ("pmos_band", "NWell over P+ Activ at a top row", template.height - p_high, rules.nwell_over_pactiv),
        ("gap_metal1", "gap Metal1 over gate contact",
         (gap_high - gap_low - rules.cont_size) / 2, rules.metal1_endcap),
        ("gate_pad_width", "gate pad area", (gap_high - gap_low) * template.gate_pad_width, rules.metal1_area),
    ]

    # Gate contact centred on the well edge, inside its poly pad
    pad_half = rules.cont_size / 2 + rules.poly_over_cont
    rows.append(("nmos_band", "gate poly pad to N+ Activ", edge - pad_half - n_high, rules.poly_to_activ))
    rows.append(("pmos_band", "gate poly pad to P+ Activ", p_low - edge - pad_half, rules.poly_to_activ))
    rows.append(("nmos_band", "gate contact to N+ Activ", edge - rules.cont_size / 2 - n_high,
                 rules.cont_poly_to_activ))
    rows.append(("pmos_band", "gate contact to P+ Activ", p_low - edge - rules.cont_size / 2,
                 rules.cont_poly_to_activ))

    # Via1 landings on the pin tracks, with the narrow side across the track
    # The lowest track sits nearest the VSS rail and the highest nearest the VDD rail
    half = via1_landing(rules)[0] / 2
    for y in template.pin_track_ys:
        low, high = y - half, y + half
        rows.append(("pin_tracks.first", f"landing at y={y:g} to VSS rail", low - vss_top, rules.metal1_space))
        rows.append(("pin_tracks.last", f"landing at y={y:g} to VDD rail", vdd_bottom - high, rules.metal1_space))
        inside = (n_low <= low and high <= n_high) or (p_low <= low and high <= p_high)
        if not inside:
            rows.append(("pin_tracks", f"landing at y={y:g} to NMOS strap", low - n_high, rules.metal1_space))
            rows.append(("pin_tracks", f"landing at y={y:g} to PMOS strap", p_low - high, rules.metal1_space))
    return rows


def check_template(template, rules):
    data = template.data
    grid = rules.grid
    if data["height"] >= HEIGHT_LIMIT:
        raise TemplateError("height", f"{data['height']} um is not below {HEIGHT_LIMIT} um")
    _check_grid(data, grid)
    if abs(data["tracks"] * data["track_pitch"] - data["height"]) > rules.epsilon:
        raise TemplateError("height", "is not tracks times track_pitch")
    if abs(data["rails"]["vdd_y"] - data["height"]) > rules.epsilon or data["rails"]["vss_y"] != 0:
        raise TemplateError("rails", "rails must be centred on the cell's bottom and top edges")
    if abs(template.gap_track * template.track_pitch - template.well_edge) > rules.epsilon:
        raise TemplateError("well_edge", "not on a pin track")
    gap_low, gap_high = template.gap_metal1
    if abs((gap_low + gap_high) / 2 - template.well_edge) > rules.epsilon:
        raise TemplateError("gap_metal1", "not centred on the well edge")
    for key in ("nmos_band", "pmos_band"):
        low, high = data[key]
        if high - low < rules.activ_width:
            raise TemplateError(key, "narrower than the minimum Activ width")
    for key, name, value, limit in clearances(template, rules):
        if value < limit - rules.epsilon:
            raise TemplateError(key, f"{name} is {value:.3f} um, below {limit:g} um")


def load_template(path=TEMPLATE_FILE, rules=None):
    path = Path(path)
    if not path.is_file():
        raise TemplateError("file", f"template not found: {path}")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise TemplateError("file", f"{path} is not YAML ({error})") from None
    if not isinstance(data, dict):
        raise TemplateError("file", f"{path} holds no mapping")
    _check_types(data)
    template = Template(data)
    check_template(template, rules or load_rules())
    return template
