# ----------------------------------------------------------------------------
# kit.py    rule values and layers of the installed kit
# ----------------------------------------------------------------------------

import functools
import json
import os
import xml.etree.ElementTree as ElementTree
from pathlib import Path

NAME = "ihp-sg13g2"


class KitError(Exception):
    pass


def root():
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set; it must name the folder that holds %s" % NAME)
    path = Path(base) / NAME
    if not path.is_dir():
        raise KitError("kit %s not found under PDK_ROOT (%s)" % (NAME, base))
    return path


def klayout_path():
    return root() / "libs.tech" / "klayout"


@functools.lru_cache(maxsize=None)
def rules():
    path = klayout_path() / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    try:
        return json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError("cannot read the kit's rule values from %s: %s" % (path, error))


def rule_nm(name):
    """A kit rule value in nm, the layout's database unit."""
    value = rules().get(name)
    if not isinstance(value, (int, float)):
        raise KitError("kit rule %s is missing or not a number" % name)
    return round(value * 1000)


def grid_nm():
    return rule_nm("grid")


@functools.lru_cache(maxsize=None)
def layers():
    """Kit layer names (such as Metal1.pin) mapped to (layer, datatype)."""
    path = klayout_path() / "tech" / "sg13g2.lyp"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise KitError("cannot read the kit's layer table %s: %s" % (path, error))
    table = {}
    for properties in tree.iter("properties"):
        name = properties.findtext("name")
        source = properties.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].split("/")
        table[name] = (int(layer), int(datatype))
    return table


def layer(name):
    table = layers()
    if name not in table:
        raise KitError("kit layer %s not in the kit's layer table" % name)
    return table[name]
