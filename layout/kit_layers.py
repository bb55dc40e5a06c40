"""Layer numbers of IHP SG13G2, read from the kit's KLayout layer properties."""

import os
import re
from pathlib import Path


def properties_file():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"


def drawing_layers(path=None):
    """Map each layer name to its (layer, datatype) for the drawing purpose."""
    text = Path(path or properties_file()).read_text()
    layers = {}
    for name, layer, datatype in re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)", text):
        layers[name] = (int(layer), int(datatype))
    return layers
