# ---------------------------------------------------------------------------
# test_measure.py: turn-on measure and the ton and off benches
# ---------------------------------------------------------------------------
import math
import shutil

import pytest

from khoret import engine, measure, render
from test_benches import PARAMS, ROOT, signoff_deck, simulate, standin

TON = measure.TON
PERIOD = TON["samples_per_period"]
BLOCK = PERIOD * TON["periods_per_block"]
STEP = math.tan(math.pi / PERIOD) / (math.pi * PARAMS["fcenter"])
EDGE = (TON["edge_periods"] * PERIOD + TON["rise_steps"] / 2) * STEP

# envelope of a first-order tail: 1 dB below its final value after
# ln(1/(1 - 10^(-1/20))) time constants
WITHIN = math.log(1 / (1 - 10 ** (-TON["within_db"] / 20)))


# ---------------------------------------------------------------------------
# Synthetic waves
# ---------------------------------------------------------------------------
def tone(envelope, samples, phase=0.3, drift=0.0):
    """Samples of a tone with PERIOD steps a period, the given envelope of
    time, and a slow ramp added."""
    times = [index * STEP for index in range(samples)]
    values = [envelope(time) * math.sin(2 * math.pi * index / PERIOD + phase) + drift * time
              for index, time in enumerate(times)]
    return times, values


def write_run(folder, gain, final_db=20 * math.log10(4), samples=BLOCK * 200, drift=0.0, source=2e-3):
    """ton.txt and run.log of a run whose gain follows gain(time)."""
    times, inputs = tone(lambda time: source, samples)
    _, outputs = tone(lambda time: source * gain(time), samples, drift=drift)
    rows = [f" {t:.10e}  {a:.10e}  {t:.10e}  {b:.10e} " for t, a, b in zip(times, inputs, outputs)]
    (folder / "ton.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.log").write_text(f"Circuit: test\nfinal_gain_db = {final_db:.6f}\n")
    return folder


def first_order(tau, final=4.0, floor=0.0):
    return lambda time: final * (1 - math.exp(-(time - EDGE) / tau)) if time > EDGE else floor


# ---------------------------------------------------------------------------
# Envelope
# ---------------------------------------------------------------------------
def test_envelope_reads_a_known_gain():
    times, inputs = tone(lambda time: 1e-3, BLOCK * 5)
    _, outputs = tone(lambda time: 2.5e-3, BLOCK * 5, phase=1.1)
    blocks = measure.envelope(times, inputs, outputs, PERIOD, TON["periods_per_block"])
    assert len(blocks) == 5
    assert all(gain == pytest.approx(20 * math.log10(2.5), abs=1e-9) for _, gain in blocks)
    assert blocks[0][0] == pytest.approx(times[BLOCK - 1])


def test_envelope_ignores_a_ramp():
    # 1 mV a period of ramp under a 1 mV tone
    times, inputs = tone(lambda time: 1e-3, BLOCK * 3)
    _, outputs = tone(lambda time: 1e-3, BLOCK * 3, drift=1e-3 / (PERIOD * STEP))
    blocks = measure.envelope(times, inputs, outputs, PERIOD, TON["periods_per_block"])
    assert all(gain == pytest.approx(0, abs=1e-9) for _, gain in blocks)


def test_envelope_needs_a_whole_block():
    times, inputs = tone(lambda time: 1e-3, BLOCK - 1)
    with pytest.raises(measure.MeasureError, match="fewer than"):
        measure.envelope(times, inputs, inputs, PERIOD, TON["periods_per_block"])


def test_envelope_needs_an_input_tone():
    times, outputs = tone(lambda time: 1e-3, BLOCK)
    with pytest.raises(measure.MeasureError, match="no tone at the input"):
        measure.envelope(times, [0.0] * BLOCK, outputs, PERIOD, TON["periods_per_block"])


# ---------------------------------------------------------------------------
# Turn-on from blocks
# ---------------------------------------------------------------------------
def blocks_of(gains, width=1e-9):
    """Blocks ending at 1, 2, 3 ... ns, the edge at 2.5 ns."""
    return [((index + 1) * width, gain) for index, gain in enumerate(gains)]


EDGE_OF_BLOCKS = 2.5e-9


def test_turn_on_is_the_end_of_the_last_block_outside():
    found = measure.turn_on(blocks_of([-30, -30, -5, -0.5, -1.5, -0.2, 0.0, 0.0]), 0.0, EDGE_OF_BLOCKS)
    assert found["ton_us"] == pytest.approx((5e-9 - EDGE_OF_BLOCKS) * 1e6)


def test_turn_on_counts_a_block_just_past_one_db():
    inside = measure.turn_on(blocks_of([-30, -30, -5, -0.99, 0]), 0.0, EDGE_OF_BLOCKS)
    outside = measure.turn_on(blocks_of([-30, -30, -5, -1.01, 0]), 0.0, EDGE_OF_BLOCKS)
    assert inside["ton_us"] == pytest.approx(0.5e-3)
    assert outside["ton_us"] == pytest.approx(0.5e-3 + 1e-3)


def test_turn_on_counts_an_overshoot():
    found = measure.turn_on(blocks_of([-30, -30, 0, 1.2, 0.5, 0]), 0.0, EDGE_OF_BLOCKS)
    assert found["ton_us"] == pytest.approx((4e-9 - EDGE_OF_BLOCKS) * 1e6)


@pytest.mark.parametrize("end", [0.099, -0.099])
def test_turn_on_passes_an_end_just_inside(end):
    assert measure.turn_on(blocks_of([-30, -30, -3, end]), 0.0, EDGE_OF_BLOCKS)["ton_settled_db"] == end


@pytest.mark.parametrize("end", [0.101, -0.101])
def test_turn_on_fails_an_end_just_outside(end):
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.turn_on(blocks_of([-30, -30, -3, end]), 0.0, EDGE_OF_BLOCKS)


def test_turn_on_passes_a_block_off_by_just_over_twenty_db():
    assert measure.turn_on(blocks_of([-20.01, -25, 0, 0]), 0.0, EDGE_OF_BLOCKS)["ton_off_db"] == -20.01


@pytest.mark.parametrize("before", [[-19.99, -30], [-30, -19.99]])
def test_turn_on_fails_when_the_block_was_not_off(before):
    with pytest.raises(measure.MeasureError, match="was not off"):
        measure.turn_on(blocks_of([*before, 0, 0]), 0.0, EDGE_OF_BLOCKS)


def test_turn_on_takes_the_final_gain_from_outside():
    # an envelope that settles 3 dB under the final gain of the .ac analysis
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.turn_on(blocks_of([-30, -30, -3, -3, -3]), 0.0, EDGE_OF_BLOCKS)


def test_turn_on_needs_blocks_on_both_sides_of_the_edge():
    with pytest.raises(measure.MeasureError, match="before the edge"):
        measure.turn_on(blocks_of([0, 0]), 0.0, 0.5e-9)
    with pytest.raises(measure.MeasureError, match="after the edge"):
        measure.turn_on(blocks_of([-30, -30]), 0.0, 5e-9)


# ---------------------------------------------------------------------------
# Turn-on from files
# ---------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [20e-9, 60e-9])
def test_first_order_tail_from_files(tmp_path, tau):
    found = measure.measure_ton(write_run(tmp_path, first_order(tau), drift=1e4))
    assert found["ton_us"] == pytest.approx(WITHIN * tau * 1e6, abs=BLOCK * STEP * 1e6)


def test_tail_past_the_window_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="too short"):
        measure.measure_ton(write_run(tmp_path, first_order(200e-9)))


def test_missing_wave_fails(tmp_path):
    write_run(tmp_path, first_order(20e-9)).joinpath("ton.txt").unlink()
    with pytest.raises(measure.MeasureError, match="can't read"):
        measure.measure_ton(tmp_path)


def test_empty_wave_fails(tmp_path):
    write_run(tmp_path, first_order(20e-9)).joinpath("ton.txt").write_text("\n")
    with pytest.raises(measure.MeasureError, match="no data"):
        measure.measure_ton(tmp_path)


@pytest.mark.parametrize("line, message", [
    (" 1e-9 2e-3 1e-9\n", "3 columns"),
    (" 1e-9 2e-3 1e-9 x\n", "not a number"),
    (" 1e-9 2e-3 1e-9 nan\n", "not finite"),
])
def test_garbled_wave_fails(tmp_path, line, message):
    wave = write_run(tmp_path, first_order(20e-9)).joinpath("ton.txt")
    lines = wave.read_text().splitlines(keepends=True)
    wave.write_text("".join(lines[:100] + [line] + lines[101:]))
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_ton(tmp_path)


def test_wave_off_its_step_fails(tmp_path):
    wave = write_run(tmp_path, first_order(20e-9)).joinpath("ton.txt")
    lines = wave.read_text().splitlines()
    del lines[500]
    wave.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="not uniform"):
        measure.measure_ton(tmp_path)


@pytest.mark.parametrize("log, message", [
    ("Circuit: test\n", "0 times"),
    ("final_gain_db = 12\nfinal_gain_db = 12\n", "2 times"),
    ("final_gain_db = twelve\n", "not a number"),
    ("final_gain_db = inf\n", "not finite"),
])
def test_final_gain_must_be_printed_once(tmp_path, log, message):
    write_run(tmp_path, first_order(20e-9)).joinpath("run.log").write_text(log)
    with pytest.raises(measure.MeasureError, match=message):
        measure.measure_ton(tmp_path)


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_run(tmp_path, first_order(20e-9))))
    assert measure.main(["ton"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == {"ton_us", "ton_settled_db", "ton_off_db"}
    assert float(printed["ton_us"]) == pytest.approx(WITHIN * 20e-3, abs=BLOCK * STEP * 1e6)


def test_command_fails_without_its_folder(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert measure.main(["ton"]) == 1
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["ton"]) == 1
    assert "=" not in capsys.readouterr().err
    assert measure.main(["nobench"]) == 2


# ---------------------------------------------------------------------------
# ton bench on stand-ins
# ---------------------------------------------------------------------------
def run_ton(folder, block):
    """The rendered ton deck and its measure on a stand-in."""
    text = render.environment(ROOT / "benches").get_template("ton.sp.j2").render(measure.settings())
    (folder / "lna24.spice").write_text(block)
    figures = engine.run(signoff_deck(text, 27, PARAMS), folder, names=["final_gain_db"])
    shutil.copy(folder / "run.out", folder / "run.log")
    return figures, measure.measure_ton(folder)


def gated(tau):
    """Gain 4 from rf_in, gated by en through a first-order lag of tau."""
    return standin("Rin    rf_in   vss  50",
                   f"Rlag   en      lag  {tau / 1e-12:g}",
                   "Clag   lag     vss  1p",
                   "Bout   rf_out  vss  v = 4*v(rf_in)*v(lag)/v(vdd)")


@pytest.mark.spice
def test_ton_bench_reads_a_first_order_lag(tmp_path):
    tau = 100e-9
    figures, found = run_ton(tmp_path, gated(tau))
    assert figures["final_gain_db"] == pytest.approx(20 * math.log10(4), abs=1e-6)
    assert found["ton_us"] == pytest.approx(WITHIN * tau * 1e6, rel=0.01)
    assert abs(found["ton_settled_db"]) < 1e-3


@pytest.mark.spice
def test_ton_bench_reads_a_lag_just_inside_two_us(tmp_path):
    tau = 1.95e-6 / WITHIN
    try:
        _, found = run_ton(tmp_path, gated(tau))
    except measure.MeasureError as error:
        # a refusal to judge is this test's miss, not a crash
        raise AssertionError(f"the measure read no turn-on: {error}") from None
    assert found["ton_us"] == pytest.approx(1.95, rel=0.01)


@pytest.mark.spice
def test_ton_bench_fails_a_lag_that_ends_just_past_two_us(tmp_path):
    # 1 dB reached at 2.05 us, so the window can't show the final gain
    with pytest.raises(measure.MeasureError, match="too short"):
        run_ton(tmp_path, gated(2.05e-6 / WITHIN))


@pytest.mark.spice
def test_ton_bench_fails_a_block_that_never_turned_off(tmp_path):
    with pytest.raises(measure.MeasureError, match="was not off"):
        run_ton(tmp_path, standin("Rin rf_in vss 50", "Eout rf_out vss rf_in vss 4"))


# ---------------------------------------------------------------------------
# off bench on a stand-in
# ---------------------------------------------------------------------------
@pytest.mark.spice
def test_off_current_is_drawn_from_vdd_with_en_low(tmp_path):
    # 1 uA/V from vdd into the en driver, and 2 uA/V drawn by en's level
    block = standin("Rleak  vdd  en   1meg", "Bon  vdd  vss  i = 2u*v(en)", "Rout rf_out vss 1k")
    result = simulate(tmp_path, "off", block, ["ioff_na", "ioff_en_low_na", "v_rf_out"])
    assert result["ioff_na"] == pytest.approx(1200, rel=1e-6)
    assert result["ioff_en_low_na"] == pytest.approx(1080 + 240, rel=1e-6)
