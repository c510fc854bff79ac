"""The calibration rule: which mode and frequency the start-up logic settles on."""

from dataclasses import dataclass

FREQUENCIES_MHZ = (2.0, 1.0, 0.5)
NEEDED = 8


@dataclass(frozen=True)
class Setting:
    mode: int  # 0 Normal, 1 High
    step: int  # 0 = 2 MHz, 1 = 1 MHz, 2 = 0.5 MHz

    @property
    def frequency_mhz(self):
        return FREQUENCIES_MHZ[self.step]

    @property
    def name(self):
        return f"{('Normal', 'High')[self.mode]} {self.frequency_mhz:g} MHz"


def holds(decisions, needed=NEEDED):
    """Whether a run of decisions holds: `needed` consecutive above decisions."""
    decisions = list(decisions)
    if any(value not in (0, 1) for value in decisions):
        raise ValueError(f"a decision is 0 or 1, not {decisions}")
    if len(decisions) < needed:
        raise ValueError(f"{len(decisions)} decisions are too few to judge {needed} in a row")
    streak = 0
    for value in decisions:
        streak = streak + 1 if value else 0
        if streak >= needed:
            return True
    return False


def search(decide):
    """Walk the start-up sequence. decide(setting) runs that setting and returns its decisions.

    Returns the picked setting and the list of settings tried, in order.
    """
    tried = []

    def held(setting):
        tried.append(setting)
        return holds(decide(setting))

    mode = 0 if held(Setting(0, 0)) else 1
    if mode == 1 and not held(Setting(1, 0)):
        return Setting(1, 0), tried
    picked = Setting(mode, 0)
    for step in (1, 2):
        if not held(Setting(mode, step)):
            break
        picked = Setting(mode, step)
    return picked, tried
