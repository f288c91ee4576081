import pytest

from chord_carry import ngspice

DIVIDER = """divider
vin in 0 1.2
r1 in mid 1k
r2 mid 0 3k
.control
op
let share = v(mid) / v(in)
print share
{extra}
.endc
.end
"""


def test_run_folder_holds_the_kit_spiceinit_on_one_thread(tmp_path, kit):
    ngspice.prepare(tmp_path)
    text = (tmp_path / ".spiceinit").read_text()
    assert text.startswith((kit / "libs.tech" / "ngspice" / ".spiceinit").read_text().rstrip("\n"))
    assert text.rstrip().endswith("set num_threads=1")


def test_printed_figure_is_read(tmp_path):
    figures = ngspice.run(DIVIDER.format(extra=""), tmp_path, ["share"])
    assert figures["share"] == pytest.approx(0.75, rel=1e-6)
    assert (tmp_path / ngspice.LOG).exists()


def test_missing_value_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="no value for gain"):
        ngspice.run(DIVIDER.format(extra=""), tmp_path, ["share", "gain"])


def test_ngspice_error_fails(tmp_path):
    failing = "tran 1n 10n\nmeas tran never when v(mid)=2"
    with pytest.raises(ngspice.NgspiceError, match="never"):
        ngspice.run(DIVIDER.format(extra=failing), tmp_path, ["share"])


def test_garbled_line_fails(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="garbled"):
        ngspice.run(DIVIDER.format(extra='echo "gain = 1.2.3"'), tmp_path, ["share"])


def test_reader_keeps_figures_and_skips_chatter():
    text = ("Doing analysis at TEMP = 25.000000 and TNOM = 27.000000\n"
            "rise_0              =  3.6e-10 targ=  4.1e-10 trig=  5e-11\n"
            "rise_0 = 3.607501e-10\n"
            "low_0 = -1.5e-03\n")
    assert ngspice.read(text) == {"rise_0": 3.607501e-10, "low_0": -1.5e-3}


def test_reader_refuses_a_word_for_a_value():
    with pytest.raises(ngspice.NgspiceError, match="garbled"):
        ngspice.read("rise_0 = failed\n")


def test_reader_refuses_a_figure_printed_twice():
    with pytest.raises(ngspice.NgspiceError, match="twice"):
        ngspice.read("rise_0 = 1e-10\nrise_0 = 2e-10\n")
