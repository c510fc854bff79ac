import pytest

from gamut import spice

LOG = """Doing analysis at TEMP = 27.000000
vout1_avg_v         =  1.104000e+00 from=  1.200000e-05 to=  1.600000e-05
decision_1          =  1.790000e+00
vout1_avg_v         =  1.108000e+00 from=  1.200000e-05 to=  1.600000e-05
"""


def test_reads_last_value_of_each_figure():
    assert spice.figures(LOG, ["vout1_avg_v", "decision_1"]) == {"vout1_avg_v": 1.108, "decision_1": 1.79}


def test_missing_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures(LOG, ["vout2_avg_v"])


def test_garbled_figure_fails():
    with pytest.raises(spice.SimulationError):
        spice.figures("vout1_avg_v = nan\n", ["vout1_avg_v"])
    with pytest.raises(spice.SimulationError):
        spice.figures("vout1_avg_v = failed\n", ["vout1_avg_v"])


@pytest.mark.parametrize("line", ["Error: measure vout1 failed!", "doAnalyses: TRAN:  Timestep too small",
                                  " meas tran decision_3 find v(above) when v(strobe)=0.9 fall=3 failed!"])
def test_trouble_in_log_is_found(line):
    assert spice.TROUBLE.search(LOG + line + "\n")


def test_clean_log_has_no_trouble():
    assert not spice.TROUBLE.search(LOG)
