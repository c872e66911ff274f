"""gravel standard cells for IHP SG13G2."""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def bench_setting(name, error):
    """A bench's setting from the environment, where signoff puts its SIGNOFF_ settings; error
    when it is unset or empty."""
    value = os.environ.get(name)
    if not value:
        raise error(f"{name} is not set in the environment; signoff sets the SIGNOFF_ settings when it runs a bench")
    return value


def bench_number(name, error):
    """A bench's setting from the environment as a number; error when it is unset or not a number."""
    text = bench_setting(name, error)
    try:
        return float(text)
    except ValueError:
        raise error(f"{name} is not a number: {text!r}") from None
