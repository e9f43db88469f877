"""Where the process kit lies, for the characterisation and study decks."""

import os

PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
PDK = os.environ.get("PDK", "sky130A")
COMBINED = f"{PDK_ROOT}/{PDK}/libs.tech/combined"


def deck_text(path):
    """A deck with $COMBINED replaced by the kit's combined model folder."""
    return path.read_text().replace("$COMBINED", COMBINED)
