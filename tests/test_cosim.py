from pathlib import Path

import pytest

from measure import cosim
from measure.cosim import CosimError
from measure.gm import GmError, check_log

CASES = Path(__file__).parent / "cases"
NODES = ["xdut.d_clk", "xdut.d_rst_n", "xdut.d_cal", "xdut.d_rng", "xdut.d_cmp"]
LISTING = CASES / "cosim_events.txt"


def line(later, earlier):
    return f"Error: time reversal ({later}->{earlier}) in Icarus Shim VPI!\n"


def test_events_reads_every_row():
    assert cosim.events(LISTING, NODES) == pytest.approx([0.0, 1.023001835848821e-06, 2.196369507456922e-06,
                                                          2.566372966933726e-06], rel=1e-15)


def test_reversals_clear_of_events_pass_and_are_counted():
    assert cosim.check((CASES / "cosim_log_clear.txt").read_text(), LISTING, NODES, "case") == 2


def test_a_log_without_reversals_gives_zero():
    assert cosim.check("No. of Data Rows : 34744\n", LISTING, NODES, "case") == 0


def test_an_event_at_the_end_of_the_rejected_step_fails():
    # the shim prints Icarus' time to 1 ps: 2.196369e-06 stands for the event at 2.1963695e-06
    with pytest.raises(CosimError, match="inside a rejected time step"):
        cosim.check((CASES / "cosim_log_event.txt").read_text(), LISTING, NODES, "case")


def test_an_event_at_the_start_of_the_window_fails_and_one_past_its_end_passes():
    with pytest.raises(CosimError):
        cosim.check(line("1.1e-06", "1.023001835848821e-06"), LISTING, NODES, "case")
    assert cosim.check(line("1.0e-06", "0.9e-06"), LISTING, NODES, "case") == 1
    assert cosim.check(line("1.020e-06", "1.010e-06"), LISTING, NODES, "case") == 1


def test_a_reversal_that_goes_forward_fails():
    with pytest.raises(CosimError, match="does not go back"):
        cosim.check(line("2.0e-06", "2.1e-06"), LISTING, NODES, "case")


def test_garbled_reversal_lines_fail():
    with pytest.raises(CosimError, match="unreadable"):
        cosim.check(line("abc", "1e-06"), LISTING, NODES, "case")
    with pytest.raises(CosimError, match="not in the shim's form"):
        cosim.check("Error: time reversal at 2e-06\n", LISTING, NODES, "case")


def test_a_missing_listing_fails_even_without_reversals(tmp_path):
    with pytest.raises(CosimError, match="no event listing"):
        cosim.check("", tmp_path / "absent.txt", NODES, "case")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("1s    1s    0s    1s    1s", "1s    1s    0s    1s"), "columns"),
    (lambda text: text.replace("xdut.d_cmp\n", ""), "lists"),
    (lambda text: text.replace("Time or Step", "Time or Step\nsomething else"), "unexpected line"),
    (lambda text: text.replace("2.566372966933726e-06", "2.0e-06"), "out of order"),
    (lambda text: text.split("\n\n\n")[0] + "\n", "no events"),
    (lambda text: text.replace("load calls:              109390", "load calls: many"), "unexpected count"),
    (lambda text: text.replace("\n**** Results Data ****", "\nsomething\n**** Results Data ****"),
     "before the results"),
])
def test_garbled_listings_fail(tmp_path, change, message):
    path = tmp_path / "events.txt"
    path.write_text(change(LISTING.read_text()))
    with pytest.raises(CosimError, match=message):
        cosim.events(path, NODES)


def test_check_log_leaves_out_only_the_lines_it_is_told_to():
    text = line("2.0e-06", "1.9e-06")
    check_log(text, ignore=cosim.REVERSAL)
    with pytest.raises(GmError):
        check_log(text)
    with pytest.raises(GmError):
        check_log(text + "Error: singular matrix\n", ignore=cosim.REVERSAL)
