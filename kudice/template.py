from dataclasses import dataclass
from pathlib import Path

from .yamlfile import read_yaml

ENTRIES = ("cell_height", "site", "rails", "metal1_tracks", "metal2_tracks", "pin_tracks", "nwell_edge", "psd_edges",
           "device_rows", "guard_rings", "tap_bands", "side_overhangs", "side_keepouts", "tap_policy", "pair_spacing", "search")
TRACK_PITCH_NM = 420
KIT_HEIGHT_NM = 3780
SITE_WIDTH_NM = 480
# search entries: (whole number or not, least value)
SEARCH = {"orders": (True, 1), "routed_orders": (True, 1), "passes": (True, 1), "expansions": (True, 1),
          "margin": (False, 0), "present_cost": (False, 0), "present_growth": (False, 1), "present_ceiling": (False, 0),
          "history_cost": (False, 0), "stall": (True, 0), "extra_sites": (True, 0)}


class TemplateError(ValueError):
    pass


def _nm(value):
    return round(value * 1000)


@dataclass
class Template:
    path: Path
    entries: dict
    lines: dict

    def value(self, dotted):
        """A template quantity by its dotted name, such as device_rows.nmos.1, in um or as written."""
        node = self.entries
        for part in dotted.split("."):
            if isinstance(node, dict) and part in node:
                node = node[part]
            elif isinstance(node, list) and part.isdigit() and int(part) < len(node):
                node = node[int(part)]
            else:
                raise TemplateError(f"{self.path}: no template entry {dotted}")
        return node

    def nm(self, dotted):
        value = self.value(dotted)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise TemplateError(f"{self.path}:{self.lines.get(dotted.split('.')[0], 0)}: {dotted} is not a length")
        return _nm(value)

    @property
    def height(self):
        return self.nm("cell_height")

    @property
    def site_width(self):
        return self.nm("site.width")

    @property
    def site_name(self):
        return self.value("site.name")


def _fail(path, line, message):
    raise TemplateError(f"{path}:{line}: {message}" if line else f"{path}: {message}")


def load_template(path):
    path = Path(path)
    root, entries = read_yaml(path, TemplateError, "template")
    if not isinstance(entries, dict):
        _fail(path, 0, "the template is not a mapping of entries")
    lines = {key.value: key.start_mark.line + 1 for key, _ in root.value}

    missing = [name for name in ENTRIES if name not in entries]
    if missing:
        _fail(path, 0, f"the template lacks {', '.join(missing)}")
    unknown = sorted(set(entries) - set(ENTRIES))
    if unknown:
        _fail(path, lines[unknown[0]], f"unknown template entry {unknown[0]}")

    template = Template(path, entries, lines)
    try:
        height, site = template.nm("cell_height"), template.nm("site.width")
        pitch = template.nm("metal1_tracks.pitch")
    except TemplateError as error:
        _fail(path, 0, str(error).split(": ", 1)[-1])
    if pitch != TRACK_PITCH_NM or height % TRACK_PITCH_NM:
        _fail(path, lines["cell_height"], f"cell height {height / 1000:g} um is not a whole number of 0.42 um tracks")
    if height <= KIT_HEIGHT_NM:
        _fail(path, lines["cell_height"], f"cell height {height / 1000:g} um is not above the kit's 3.78 um")
    if site != SITE_WIDTH_NM:
        _fail(path, lines["site"], f"site width {site / 1000:g} um is not 0.48 um")
    check_search(path, lines["search"], entries["search"])
    return template


def check_search(path, line, search):
    if not isinstance(search, dict):
        _fail(path, line, "search is not a mapping of entries")
    for key in search:
        if key not in SEARCH:
            _fail(path, line, f"unknown search entry {key}")
    for key, (whole, least) in SEARCH.items():
        if key not in search:
            _fail(path, line, f"search lacks {key}")
        value = search[key]
        kind = int if whole else (int, float)
        if isinstance(value, bool) or not isinstance(value, kind) or value < least:
            what = "a whole number" if whole else "a number"
            _fail(path, line, f"search entry {key} is {value!r}, not {what} of at least {least}")
