"""gravel standard cells for IHP SG13G2."""
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
