"""Family of antennas"""

import math
import pathlib

from saimp.measure import Antenna

BAND = (0.1e6, 20e6)

# An antenna's ring through the board capacitor dies inside the 20 us record only at low Q, so the
# per-bin band rows judge antennas with Q up to 3, or up to 10 resonating at 0.5 MHz or above, and
# bare capacitors. The fit rows judge every plasma resonating inside the band.
BAND_Q_ANY = 3.0
BAND_Q_HIGH = 10.0
BAND_Q_HIGH_FROM = 0.5e6


class FamilyError(ValueError):
    """A family file that can't be read."""


def read(path):
    """Antennas by name from a file of name, C0, plasma frequency and collision ratio lines ('#' starts a comment)."""
    path = pathlib.Path(path)
    antennas = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        words = [word.strip() for word in text.split(",")]
        if len(words) != 4 or not words[0].isidentifier():
            raise FamilyError(f"{path}:{number}: expected a name and three numbers, found {line.strip()!r}")
        if words[0] in antennas:
            raise FamilyError(f"{path}:{number}: {words[0]} is given twice")
        try:
            antennas[words[0]] = Antenna(*(float(word) for word in words[1:]))
        except ValueError as error:
            raise FamilyError(f"{path}:{number}: {error}") from None
    if not antennas:
        raise FamilyError(f"{path}: no antennas")
    return antennas


def quality(antenna):
    """Q of the antenna's resonance, wp / nu (infinite for a bare capacitor or no loss)."""
    if antenna.bare or antenna.collision_ratio == 0:
        return math.inf
    return 1.0 / antenna.collision_ratio


def band_judged(antenna):
    """Whether the per-bin |Z| and phase over the band are judged for this antenna."""
    if antenna.bare:
        return True
    q = quality(antenna)
    return q <= BAND_Q_ANY or (q <= BAND_Q_HIGH and antenna.plasma_hz >= BAND_Q_HIGH_FROM)


def fit_judged(antenna):
    """Whether the fitted plasma frequency and collision rate are judged: a plasma resonating inside the band."""
    return not antenna.bare and BAND[0] <= antenna.plasma_hz <= BAND[1]
