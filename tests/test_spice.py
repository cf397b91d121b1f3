"""ngspice wrapper tests"""

import numpy as np
import pytest

from pll import spice
from pll.spice import SimulationError


def kit_lines():
    corner = spice.CORNERS["tt"]
    return (f".lib {spice.MODELS}/cornerMOSlv.lib mos_{corner['mos']}\n"
            f".lib {spice.MODELS}/cornerRES.lib res_{corner['rcap']}\n")


DIVIDER = """rppd divider with kit nmos loads
{kit}
vdd vdd 0 1.2
xtop vdd out 0 rppd w=1u l=10u
xbottom out 0 0 rppd w=1u l=10u
xoff out 0 0 0 sg13_lv_nmos w=1u l=0.13u
xupper vdd pull 0 rppd w=1u l=10u
xon pull vdd 0 0 sg13_lv_nmos w=1u l=0.13u
.control
op
echo "vout = $&v(out)"
let vpull = v(pull)
print vpull
wrdata divider.dat v(out) v(pull)
.endc
.end
"""

BROKEN = {
    "unknown_model": """divider with a made-up resistor
{kit}
vdd vdd 0 1.2
xtop vdd out 0 rppd w=1u l=10u
xbottom out 0 0 nokit_rppd w=1u l=10u
.control
op
echo "vout = $&v(out)"
.endc
.end
""",
    "incomplete_line": """divider with a capacitor lacking its value
{kit}
vdd vdd 0 1.2
xtop vdd out 0 rppd w=1u l=10u
xbottom out 0 0 rppd w=1u l=10u
cload out 0
.control
op
echo "vout = $&v(out)"
.endc
.end
""",
    "undefined_parameter": """divider sized by a parameter never defined
{kit}
vdd vdd 0 1.2
xtop vdd out 0 rppd w=1u l=10u
xbottom out 0 0 rppd w=1u l={bottom_length}
.control
op
echo "vout = $&v(out)"
.endc
.end
""",
}


# Runs on the kit

def test_divider_prints_known_voltages(tmp_path):
    log = spice.run(DIVIDER.format(kit=kit_lines()), tmp_path, name="divider")
    values = spice.printed(log)
    print(f"vout = {values['vout']}, vpull = {values['vpull']}")

    # Check the equal pair splits the supply and the gated nmos pulls its node down
    assert values["vout"] == pytest.approx(0.6, abs=2e-3)
    assert 0.1 < values["vpull"] < 0.5

    # Read both signals back from the waveform file
    time, (out, pull) = spice.read_wrdata(tmp_path / "divider.dat", 2)
    assert time.size == 1
    assert out[0] == pytest.approx(values["vout"], abs=1e-5)
    assert pull[0] == pytest.approx(values["vpull"], rel=1e-5)


@pytest.mark.parametrize("name", sorted(BROKEN))
def test_broken_deck_raises(tmp_path, name):
    with pytest.raises(SimulationError):
        spice.run(BROKEN[name].replace("{kit}", kit_lines()), tmp_path, name=name)


def test_title_with_error_words_runs(tmp_path):
    deck = ("static error and unknown model check\n"
            "vdd vdd 0 1.2\nr1 vdd out 1k\nr2 out 0 3k\n"
            ".control\nop\necho \"vout = $&v(out)\"\n.endc\n.end\n")
    log = spice.run(deck, tmp_path, name="title")
    assert spice.printed(log)["vout"] == pytest.approx(0.9, abs=1e-6)


# Waveform files

def test_read_wrdata_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        spice.read_wrdata(tmp_path / "absent.dat", 1)


def test_read_wrdata_empty_file(tmp_path):
    path = tmp_path / "empty.dat"
    path.write_text("")
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, 1)


def test_read_wrdata_columns(tmp_path):
    path = tmp_path / "two.dat"
    rows = [f" {t:.8e}  {0.1 * k:.8e}  {t:.8e}  {-0.1 * k:.8e}" for k, t in enumerate([0.0, 1e-9, 2e-9])]
    path.write_text("\n".join(rows) + "\n")

    time, (first, second) = spice.read_wrdata(path, 2)
    assert time == pytest.approx([0.0, 1e-9, 2e-9])
    assert first == pytest.approx([0.0, 0.1, 0.2])
    assert second == pytest.approx([0.0, -0.1, -0.2])

    # Ask for the wrong signal count both ways
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, 1)
    with pytest.raises(SimulationError):
        spice.read_wrdata(path, 3)


# Printed figures

def test_printed_reads_good_lines():
    text = "vout = 0.599999\n  f_low_ghz=3.62\nGM_RP = 5.2e+00\nvout = -1.5e-3\n"
    assert spice.printed(text) == {"vout": -1.5e-3, "f_low_ghz": 3.62, "gm_rp": 5.2}


@pytest.mark.parametrize("line", [
    "vout = 0.6V\n",
    "vout = nan\n",
    "vout = 1.2.3\n",
    "vout = 1e\n",
    "vout = \n",
    "vout =\n0.5\n",
    "vout\n= 0.5\n",
    "Error: vout = 0.5\n",
    "delay = 1.0e-09 targ= 2.0e-09 trig= 1.0e-09\n",
])
def test_printed_skips_garbled_line(line):
    assert "vout" not in spice.printed(line)
    assert "delay" not in spice.printed(line)


STOPPED = """* stopped and resumed
V1 a 0 PULSE(0 1 1n 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 10f
.control
stop when time > 3n
tran 10p 6n
let delay = 1.5e-9
alter @V1[pulse] = [ 0 1 $&delay 10p 10p 1n 2n ]
delete all
resume
.endc
.end
"""


def test_a_deck_resumed_after_its_stop_runs(tmp_path):
    log = spice.run(STOPPED, tmp_path, name="stopped", stops=1)
    assert "condition met" in log


@pytest.mark.parametrize("stops", [0, 2])
def test_a_stop_count_other_than_the_deck_sets_fails(tmp_path, stops):
    with pytest.raises(spice.SimulationError):
        spice.run(STOPPED, tmp_path, name="stopped", stops=stops)


def test_spiceinit_is_never_read_half_written(tmp_path):
    """Runs side by side in one folder: every read sees the whole file or the one before it."""
    import threading
    spice.write_spiceinit(tmp_path)
    whole = (tmp_path / ".spiceinit").read_text()
    assert "osdi" in whole and whole.endswith("\n")
    (tmp_path / ".spiceinit").write_text("stale\n")
    seen, stop = set(), threading.Event()

    def reader():
        while not stop.is_set():
            seen.add((tmp_path / ".spiceinit").read_text())

    threads = [threading.Thread(target=reader) for _ in range(2)]
    for thread in threads:
        thread.start()
    for _ in range(200):
        (tmp_path / "stale").write_text("stale\n")
        (tmp_path / "stale").replace(tmp_path / ".spiceinit")
        spice.write_spiceinit(tmp_path)
    stop.set()
    for thread in threads:
        thread.join()
    assert seen <= {whole, "stale\n"}
    assert not list(tmp_path.glob(".spiceinit.*"))


# Runs shared between benches

def test_content_key_reads_content_not_name_or_comments(tmp_path):
    one, two, other = tmp_path / "one.spice", tmp_path / "two.spice", tmp_path / "other.spice"
    one.write_text("* The cells of bench pn\n.subckt a x\nr1 x 0 1k\n.ends\n")
    two.write_text("* The cells of bench model\n.subckt a x\nr1 x 0 1k\n.ends\n")
    other.write_text("* The cells of bench pn\n.subckt a x\nr1 x 0 2k\n.ends\n")
    assert spice.content_key("run", one) == spice.content_key("run", two)
    assert spice.content_key("run", one) != spice.content_key("run", other)
    assert spice.content_key("run", one) != spice.content_key("other run", one)
    # A path counts by its content, a string by its text
    assert spice.content_key(one) != spice.content_key(str(one))


def test_content_key_fails_on_a_missing_file(tmp_path):
    with pytest.raises(SimulationError, match="missing"):
        spice.content_key(tmp_path / "gone.spice")


def test_deck_key_follows_included_content(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    for folder, value in (("a", "1.2"), ("b", "1.2")):
        (tmp_path / folder / "header.spice").write_text(f"* {folder}\n.param vdd={value}\n")
    deck = "title\n.include {}\nv1 x 0 {{vdd}}\n.end\n"
    key_a = spice.deck_key(deck.format(tmp_path / "a" / "header.spice"))
    key_b = spice.deck_key(deck.format(tmp_path / "b" / "header.spice"))
    assert key_a == key_b
    (tmp_path / "b" / "header.spice").write_text("* b\n.param vdd=1.14\n")
    assert spice.deck_key(deck.format(tmp_path / "b" / "header.spice")) != key_a
    # The deck's own lines count too
    assert spice.deck_key(deck.format(tmp_path / "a" / "header.spice").replace("x 0", "x 1")) != key_a


def test_shared_computes_once_and_reads_after(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SHARED", tmp_path)
    calls = []

    def compute():
        calls.append(1)
        return {"frequency": 4.0e9, "runs": [1, 2]}

    first = spice.shared("dco_run", "k1", compute)
    second = spice.shared("dco_run", "k1", compute)
    assert first == ({"frequency": 4.0e9, "runs": [1, 2]}, False)
    assert second == ({"frequency": 4.0e9, "runs": [1, 2]}, True)
    assert len(calls) == 1
    # Another key is computed anew
    assert spice.shared("dco_run", "k2", lambda: 7) == (7, False)


def test_shared_keeps_nothing_from_a_failed_compute(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "SHARED", tmp_path)

    def fail():
        raise SimulationError("ngspice failed")

    with pytest.raises(SimulationError):
        spice.shared("dco_run", "k", fail)
    assert not list((tmp_path / "dco_run").glob("*.pickle"))
    assert spice.shared("dco_run", "k", lambda: 3) == (3, False)


def test_shared_makes_a_waiting_caller_read(tmp_path, monkeypatch):
    import threading
    monkeypatch.setattr(spice, "SHARED", tmp_path)
    calls, started, other_started = [], threading.Event(), threading.Event()
    results = {}

    def compute():
        calls.append(1)
        started.set()
        assert other_started.wait(30)
        return 5

    def ask(name):
        results[name] = spice.shared("phase_noise", "k", compute)

    first = threading.Thread(target=ask, args=("first",))
    first.start()
    assert started.wait(30)
    second = threading.Thread(target=ask, args=("second",))
    second.start()
    other_started.set()
    first.join(30)
    second.join(30)
    assert len(calls) == 1
    assert results == {"first": (5, False), "second": (5, True)}


BUSY = """* busy RC
V1 a 0 PULSE(0 1 0 10p 10p 1n 2n)
R1 a b 1k
C1 b 0 10f
.control
tran 0.2p {stop}
.endc
.end
"""


def test_a_run_reports_its_own_cpu(tmp_path):
    import os
    before = os.times()
    usage = {}
    spice.run(BUSY.format(stop="20n"), tmp_path, name="busy", usage=usage)
    after = os.times()
    total = (after.children_user + after.children_system) - (before.children_user + before.children_system)
    assert total > 0.1
    assert usage["cpu"] == pytest.approx(total, rel=0.2)


def test_a_run_beside_a_longer_one_reports_only_its_own_cpu(tmp_path):
    from concurrent.futures import ThreadPoolExecutor
    long_usage, short_usage = {}, {}
    with ThreadPoolExecutor(max_workers=2) as pool:
        done = [pool.submit(spice.run, BUSY.format(stop="40n"), tmp_path / "long", "long", None, 0, long_usage),
                pool.submit(spice.run, BUSY.format(stop="2n"), tmp_path / "short", "short", None, 0, short_usage)]
        for future in done:
            future.result()
    assert long_usage["cpu"] > 5 * short_usage["cpu"]


def test_a_run_past_its_timeout_is_stopped(tmp_path):
    import subprocess
    with pytest.raises(subprocess.TimeoutExpired):
        spice.run(BUSY.format(stop="100u"), tmp_path, name="endless", timeout=0.5)
