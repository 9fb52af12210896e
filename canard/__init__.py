"""CANARD: Capacitor And Amplifier Residue Designer (IHP SG13G2)."""

from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEFAULT_SPEC = ROOT / "spec" / "stage.toml"


class CanardError(Exception):
    """A step that cannot run: the message names what is missing or wrong."""
