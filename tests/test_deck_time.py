import pytest

import deck_time


def test_stop_time_of_the_tran_line():
    assert deck_time.simulated("* deck\n.option method=trap\n.tran 2p 70n\n.end\n") == pytest.approx(70e-9)
    assert deck_time.simulated(".TRAN 1p 1.5e-8 0 2p\n") == pytest.approx(15e-9)
    assert deck_time.simulated(".tran 1p 15ns\n") == pytest.approx(15e-9)


@pytest.mark.parametrize("text", ["* no analysis\n.end\n", ".tran 1p 10n\n.tran 1p 20n\n", ".tran 1p tenn\n"])
def test_stop_time_refuses_missing_or_garbled(text):
    with pytest.raises(deck_time.DeckTimeError):
        deck_time.simulated(text)


def test_analysis_time_from_the_log():
    log = "sign_early_v = 1.8\n\nTotal analysis time (seconds) = 19.7304\n\nTotal elapsed time (seconds) = 20.075\n"
    assert deck_time.analysis_cpu(log) == pytest.approx(19.7304)


@pytest.mark.parametrize("log", ["", "Total elapsed time (seconds) = 20.075\n",
                                 "Total analysis time (seconds) = x\n",
                                 "Total analysis time (seconds) = 1\nTotal analysis time (seconds) = 2\n"])
def test_analysis_time_refuses_missing_or_garbled(log):
    with pytest.raises(deck_time.DeckTimeError):
        deck_time.analysis_cpu(log)
