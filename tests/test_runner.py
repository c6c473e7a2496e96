# ---------------------------------------------------------------------------
# test_runner.py  ngspice runner with a fake ngspice
# ---------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from updrail.sim import runner
from updrail.sim.runner import SimulationError

CASES   = Path(__file__).parent / "cases" / "runner"
PS      = 1e-12
INIT    = "set num_threads=1\n"
FIGURES = ("ty_c2", "tyn_c2", "ty_c3", "tyn_c3")


# ---------------------------------------------------------------------------
# Fake ngspice
# ---------------------------------------------------------------------------

@pytest.fixture
def fake(tmp_path, monkeypatch):
    """The fake ngspice as an executable copy, fed by the named case files."""
    script = tmp_path / "fake_ngspice"
    shutil.copyfile(CASES / "fake_ngspice", script)
    script.chmod(0o755)

    def use(out, err=None, code=0, sleep=None):
        monkeypatch.setenv("FAKE_NGSPICE_OUT", str(CASES / out))
        monkeypatch.setenv("FAKE_NGSPICE_CODE", str(code))
        for name, value in (("FAKE_NGSPICE_ERR", err and CASES / err), ("FAKE_NGSPICE_SLEEP", sleep)):
            if value is None:
                monkeypatch.delenv(name, raising=False)
            else:
                monkeypatch.setenv(name, str(value))
        return str(script)

    return use


def simulate(tmp_path, ngspice, timeout=60):
    return runner.simulate("fake\n.end\n", tmp_path / "run", FIGURES, INIT, ngspice, timeout)


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

def test_run_reads_every_crossing(tmp_path, fake):
    figures = simulate(tmp_path, fake("good.out"))
    assert figures["ty_c2"] == pytest.approx(15.1397e-9)
    assert figures["tyn_c2"] - figures["ty_c2"] == pytest.approx(361.7 * PS)
    assert (tmp_path / "run" / ".spiceinit").read_text() == INIT
    assert (tmp_path / "run" / "ngspice.log").is_file()


def test_run_fails_on_measurement_without_crossing(tmp_path, fake):
    with pytest.raises(SimulationError, match="ty_c2  when.WHEN. : out of interval"):
        simulate(tmp_path, fake("nocross.out", "nocross.err"))


def test_run_fails_on_missing_crossing_without_message(tmp_path, fake):
    with pytest.raises(SimulationError, match="no value printed for ty_c2"):
        simulate(tmp_path, fake("nocross.out"))


def test_run_fails_on_ngspice_exit_code(tmp_path, fake):
    with pytest.raises(SimulationError, match="exited with 1"):
        simulate(tmp_path, fake("empty.out", "error.err", code=1))


def test_run_fails_on_ngspice_error_message(tmp_path, fake):
    with pytest.raises(SimulationError, match="unknown subckt"):
        simulate(tmp_path, fake("good.out", "error.err"))


def test_run_fails_on_garbled_measurement(tmp_path, fake):
    with pytest.raises(SimulationError, match="ty_c2 has no number"):
        simulate(tmp_path, fake("garbled.out"))


def test_run_fails_on_timeout(tmp_path, fake):
    with pytest.raises(SimulationError, match="ran past 0.5 s"):
        simulate(tmp_path, fake("good.out", sleep=5), timeout=0.5)


def test_run_fails_without_ngspice(tmp_path):
    with pytest.raises(SimulationError, match="not on PATH"):
        simulate(tmp_path, str(tmp_path / "absent"))


def test_one_failed_run_fails_the_set(tmp_path, fake, monkeypatch):
    good = fake("good.out")
    runs = {("delta", n): ("fake\n", tmp_path / f"n{n}", FIGURES) for n in (2, 3, 4)}
    assert len(runner.run_all(runs, INIT, 2, good)) == 3

    monkeypatch.setenv("FAKE_NGSPICE_OUT", str(CASES / "nocross.out"))
    with pytest.raises(SimulationError, match="3 of 3 runs failed"):
        runner.run_all(runs, INIT, 2, good)


def test_run_set_refuses_a_bad_job_count(tmp_path):
    with pytest.raises(SimulationError, match="no positive count"):
        runner.run_all({}, INIT, 0)


def test_parse_fails_on_figure_printed_twice():
    text = (CASES / "good.out").read_text() + "ty_c3 = 2.5e-08\n"
    with pytest.raises(SimulationError, match="twice"):
        runner.measured(text, FIGURES)


def test_parse_fails_on_infinite_figure():
    text = (CASES / "good.out").read_text().replace("2.55014e-08", "inf")
    with pytest.raises(SimulationError, match="not finite"):
        runner.measured(text, FIGURES)


# ---------------------------------------------------------------------------
# Log and kit
# ---------------------------------------------------------------------------

def test_check_log_fails_on_failed_measurement():
    stderr = ("Error: measure  ty1_c1  when(WHEN) : out of interval\n"
              " .meas tran ty1_c1 when v(y1)=5 fall=1 from=10n to=20n failed!\n")
    with pytest.raises(SimulationError, match="ty1_c1"):
        runner.check_log("", stderr)
    runner.check_log("Note: No compatibility mode selected!\n", "")


def test_kit_models_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(SimulationError, match="missing"):
        runner.kit_models()


def test_kit_models_fails_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        runner.kit_models()


def test_spiceinit_names_its_writer_and_one_thread(tmp_path):
    text = runner.spiceinit("updrail.benches.decode", tmp_path)
    assert text.splitlines()[0] == "* .spiceinit written by updrail.benches.decode"
    assert "set num_threads=1" in text.splitlines()
    assert all(name in text for name in runner.OSDI)


def test_reader_of_the_caller_reads_the_output(tmp_path, fake):
    seen = runner.simulate("fake\n.end\n", tmp_path / "run", None, INIT, fake("good.out"), 60,
                           read=lambda text: "ngspice-45 done" in text)
    assert seen is True


def test_reader_of_the_caller_failing_fails_the_run(tmp_path, fake):
    def refuse(text):
        raise SimulationError("case coupled is missing")
    with pytest.raises(SimulationError, match="run: case coupled is missing"):
        runner.simulate("fake\n.end\n", tmp_path / "run", None, INIT, fake("good.out"), 60, read=refuse)


# ---------------------------------------------------------------------------
# Corner of a signoff bench
# ---------------------------------------------------------------------------

def test_signoff_corner_reads_the_environment(monkeypatch):
    for key, value in (("CORNER", "slow_1p08V_125C"), ("VDD", "1.08"), ("PROCESS", "ss"), ("TEMP", "-40")):
        monkeypatch.setenv(f"SIGNOFF_{key}", value)
    assert runner.signoff_corner() == {"name": "slow_1p08V_125C", "vdd": 1.08}
    assert runner.signoff_corner("process", "temp") == {"name": "slow_1p08V_125C", "vdd": 1.08,
                                                        "process": "ss", "temp": -40.0}


@pytest.mark.parametrize("key, value", [("SIGNOFF_VDD", None), ("SIGNOFF_VDD", "1.2V"), ("SIGNOFF_TEMP", None)])
def test_signoff_corner_fails_on_a_missing_or_garbled_value(monkeypatch, key, value):
    for name, text in (("CORNER", "typ_1p20V_25C"), ("VDD", "1.2"), ("TEMP", "25")):
        monkeypatch.setenv(f"SIGNOFF_{name}", text)
    if value is None:
        monkeypatch.delenv(key)
    else:
        monkeypatch.setenv(key, value)
    with pytest.raises(SimulationError, match="not in the environment"):
        runner.signoff_corner("temp")


# ---------------------------------------------------------------------------
# Waveform tables
# ---------------------------------------------------------------------------

def test_waveform_table_gives_each_named_column(tmp_path):
    path = tmp_path / "waves.txt"
    path.write_text("time v(a) i(vs)\n0 1.2 0\n1e-9 0.6 1e-6\n")
    found = runner.read_table(path, ["v(a)", "i(vs)"])
    assert list(found) == ["time", "v(a)", "i(vs)"] and found["i(vs)"][1] == 1e-6


@pytest.mark.parametrize("text", ["", "time v(b)\n0 1\n1e-9 0\n", "time v(a)\n0 1\n1e-9 nan\n",
                                  "time v(a)\n1e-9 1\n0 0\n", "time v(a)\n0 1\n"])
def test_waveform_table_off_in_any_way_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(SimulationError):
        runner.read_table(path, ["v(a)"])


def test_missing_waveform_table_fails(tmp_path):
    with pytest.raises(SimulationError, match="no waveform table"):
        runner.read_table(tmp_path / "waves.txt", ["v(a)"])
