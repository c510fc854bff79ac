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


def walk(held):
    """Walk the start-up sequence. held(setting) says whether that setting holds.

    Returns the picked setting and the list of settings asked, in order.
    """
    asked = []

    def ask(setting):
        asked.append(setting)
        return held(setting)

    mode = 0 if ask(Setting(0, 0)) else 1
    if mode == 1 and not ask(Setting(1, 0)):
        return Setting(1, 0), asked
    picked = Setting(mode, 0)
    for step in (1, 2):
        if not ask(Setting(mode, step)):
            break
        picked = Setting(mode, step)
    return picked, asked


def search(decide):
    """The walk, where decide(setting) runs that setting and returns its decisions."""
    return walk(lambda setting: holds(decide(setting)))


class Monotonic:
    """held(setting) for the walk, run only where the answers so far leave it open.

    At one Vin and mode, Vout1 falls as the clock slows: the slow-switching impedance 1/(f C) grows and
    no other term of the drop shrinks. So a setting that holds implies that every faster setting of its
    mode holds, and one that fails implies that every slower one fails. run(setting) runs it and says
    whether it holds; runs lists what was run, in order.
    """

    def __init__(self, run):
        self.run = run
        self.known = {}
        self.runs = []

    def __call__(self, setting):
        if setting not in self.known:
            self.runs.append(setting)
            result = bool(self.run(setting))
            for step in range(len(FREQUENCIES_MHZ)):
                if (step <= setting.step) if result else (step >= setting.step):
                    self.known.setdefault(Setting(setting.mode, step), result)
        return self.known[setting]


def probed_walk(run, first):
    """The walk's pick, with the setting `first` run before the walk asks anything.

    Probing the slowest step of the expected mode first settles the whole walk in one run when it holds
    (two at a High pick, which must also see Normal fail at 2 MHz). A wrong guess costs runs, never the pick.
    Returns the pick and the settings run, in order.
    """
    held = Monotonic(run)
    held(first)
    picked, _ = walk(held)
    return picked, held.runs
