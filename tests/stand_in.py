"""ngspice on a stand-in deck of known figures, for the tests of the decks'
control scripts: the figures it prints, and each one as a number."""
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def run_deck(text):
    """ngspice on the deck's text, from the root so that it finds the scripts
    that the deck includes or sources; the result and the printed figures"""
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "deck.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=ROOT, capture_output=True,
                                text=True, timeout=120)
    return result, dict(re.findall(r"^(\w+) = (.*)$", result.stdout, re.M))


def number(figures, name):
    """the figure as a number, or None where it is missing or empty"""
    try:
        return float(figures[name])
    except (KeyError, ValueError):
        return None


def near(figures, name, value, tolerance):
    measured = number(figures, name)
    return measured is not None and abs(measured - value) <= tolerance
