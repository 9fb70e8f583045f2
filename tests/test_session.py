import os

import pytest

from dabtrim.session import supervised
from dabtrim.waveform import MeasureError


def test_status_comes_from_the_last_process_of_a_chain(tmp_path):
    def chain():
        if os.fork() == 0:
            return 0
        os._exit(5)

    assert supervised(chain, tmp_path) == 0


def test_failure_in_the_chain_gives_status_1(tmp_path):
    def failing():
        raise MeasureError("garbled output")

    assert supervised(failing, tmp_path) == 1


def test_missing_status_fails(tmp_path):
    with pytest.raises(MeasureError):
        supervised(lambda: os._exit(0), tmp_path)
