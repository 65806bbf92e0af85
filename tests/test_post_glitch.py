import numpy as np
import pytest

from krinor import wave
from krinor.post import glitch

VDD = 1.2
EDGE = 20e-12
NS = 1e-9
STOP = 420 * NS
REF_PERIOD = 16 * NS
PATH_DELAY = 0.3 * NS


def ring_rises(period_before=1 * NS, period_after=1 * NS, change=200 * NS):
    rises, time = [], 0.25 * NS
    while time < STOP + 2 * NS:
        rises.append(time)
        time += period_before if time < change else period_after
    return np.array(rises)


def ref_pulses(lost=()):
    pulses = [(3 * NS + k * REF_PERIOD, 11 * NS + k * REF_PERIOD) for k in range(int(STOP / REF_PERIOD))]
    return [pulse for pulse in pulses if not any(lo <= pulse[0] < hi for lo, hi in lost)]


def level(t, pulses):
    """A signal high during each pulse, with linear edges of EDGE."""
    v = np.zeros_like(t)
    for start, end in pulses:
        v += np.clip((t - start) / EDGE + 0.5, 0, 1) - np.clip((t - end) / EDGE + 0.5, 0, 1)
    return VDD * v


def scenario(duty_before=0.48, duty_after=0.48, period_after=1 * NS, replace=(), current=-1e-3,
             ring_spans=((70 * NS, 302 * NS),), bypass_spans=((0, 60 * NS), (335 * NS, STOP)),
             sel_pulses=((40 * NS, 300 * NS),), spine_level=None, drop=lambda start: False, ref_lost=(),
             rst_pulses=((5 * NS, STOP + NS),)):
    """Columns as the bench writes them: one switch to the ring and back, a band edge at 200 ns."""
    clock = ring_rises(period_after=period_after)
    ck = [(rise, rise + 0.5 * (later - rise)) for rise, later in zip(clock[:-1], clock[1:])]
    ref = ref_pulses(ref_lost)

    spine = []
    for rise, later in zip(clock[:-1], clock[1:]):
        duty = duty_before if rise < 200 * NS else duty_after
        pulse = (rise + PATH_DELAY, rise + PATH_DELAY + duty * (later - rise))
        if any(lo <= pulse[0] and pulse[1] <= hi for lo, hi in ring_spans):
            spine.append(pulse)
    spine += [pulse for pulse in ref if any(lo <= pulse[0] and pulse[1] <= hi for lo, hi in bypass_spans)]
    for old_start, new_pulse in replace:
        spine = [pulse for pulse in spine if abs(pulse[0] - old_start) > 0.1 * NS]
        if new_pulse:
            spine.append(new_pulse)
    spine = sorted(pulse for pulse in spine if not drop(pulse[0]))

    pulses = {"ck": ck, "ref": ref, "spine": spine, "sel": list(sel_pulses),
              "rst": list(rst_pulses), "band": [(200 * NS, STOP + NS)]}
    breaks = {0.0, STOP}
    for group in pulses.values():
        for start, end in group:
            breaks.update(x for x in (start - EDGE / 2, start + EDGE / 2, end - EDGE / 2, end + EDGE / 2)
                          if 0 < x < STOP)
    t = np.array(sorted(breaks))
    columns = {
        "time": t,
        "v(ck)": level(t, ck),
        "v(ref)": level(t, ref),
        "v(sel_ring)": level(t, pulses["sel"]),
        "v(rst_n)": level(t, pulses["rst"]),
        "v(spine)": level(t, spine) if spine_level is None else np.full_like(t, spine_level),
        "v(vdd_path)": np.full_like(t, VDD),
        "i(vpath)": np.full_like(t, current),
        "v(band0)": level(t, pulses["band"]),
    }
    return columns


def ring_pulse_start(ns):
    """Spine rise of the ring cycle that starts at ns (ck rises at 0.25 ns + k)."""
    return (np.floor(ns) + 0.25) * NS + PATH_DELAY


def test_clean_run():
    faults = []
    values = glitch.figures(scenario(), faults)
    assert faults == []
    assert values["min_pulse_pct"] == pytest.approx(48, abs=0.2)
    assert values["duty_pct_min"] == pytest.approx(48, abs=0.2)
    assert values["duty_pct_max"] == pytest.approx(48, abs=0.2)
    # sel_ring rises at 40 ns, first ring pulse at 70.55 ns
    assert values["switch_ns"] == pytest.approx(30.55, abs=0.05)
    assert values["power_mw"] == pytest.approx(1.2, rel=1e-3)


def test_power_follows_the_supply_current():
    assert glitch.figures(scenario(current=-2.5e-3))["power_mw"] == pytest.approx(3.0, rel=1e-3)


def test_short_ring_pulse_is_judged_against_the_ring_period():
    start = ring_pulse_start(150)
    values = glitch.figures(scenario(replace=[(start, (start, start + 0.2 * NS))]))
    assert values["min_pulse_pct"] == pytest.approx(20, abs=0.2)


def test_short_bypass_pulse_is_judged_against_the_reference_period():
    # the reference pulse at 371 ns, well after the switch back, cut to 3 ns
    start = 371 * NS
    values = glitch.figures(scenario(replace=[(start, (start, start + 3 * NS))]))
    assert values["min_pulse_pct"] == pytest.approx(100 * 3 / 16, abs=0.2)


@pytest.mark.parametrize("ring_width, bypass_width, expected", [
    (0.30 * NS, 4.0 * NS, 25.0),
    (0.25 * NS, 4.8 * NS, 25.0),
])
def test_narrowest_of_two_glitches_in_either_place(ring_width, bypass_width, expected):
    ring = ring_pulse_start(150)
    bypass = 371 * NS
    columns = scenario(replace=[(ring, (ring, ring + ring_width)), (bypass, (bypass, bypass + bypass_width))])
    assert glitch.figures(columns)["min_pulse_pct"] == pytest.approx(expected, abs=0.2)


def test_pulse_in_a_switch_window_uses_the_shorter_period():
    # a 0.6 ns pulse 10 ns after sel_ring falls: 60% of the ring period, under 4% of the reference's
    values = glitch.figures(scenario(replace=[(310 * NS, (310 * NS, 310.6 * NS))]))
    assert values["min_pulse_pct"] == pytest.approx(48, abs=0.2)


def reset_at_376(extra=None):
    """rst_n low from 376 to 390 ns on bypass: the reference pulse from 371 ns is cut at 376.2 ns."""
    replace = [(371 * NS, (371 * NS, 376.2 * NS)), (387 * NS, None)]
    if extra:
        replace.append((extra[0], extra))
    return scenario(replace=replace, rst_pulses=((5 * NS, 376 * NS), (390 * NS, STOP + NS)))


def test_pulse_cut_by_the_reset_is_left_out():
    faults = []
    values = glitch.figures(reset_at_376(), faults)
    assert faults == []
    assert values["min_pulse_pct"] == pytest.approx(48, abs=0.2)


def test_pulse_that_begins_during_reset_is_judged():
    # 1 ns of a 16 ns reference period
    values = glitch.figures(reset_at_376(extra=(380 * NS, 381 * NS)))
    assert values["min_pulse_pct"] == pytest.approx(100 / 16, abs=0.2)


def test_pulse_that_begins_during_the_first_reset_is_judged():
    values = glitch.figures(scenario(replace=[(1 * NS, (1 * NS, 2 * NS))]))
    assert values["min_pulse_pct"] == pytest.approx(100 / 16, abs=0.2)


def test_cut_by_reset():
    resets = [(10.0, 20.0)]
    assert glitch.cut_by_reset(8.0, 10.3, True, resets)
    assert not glitch.cut_by_reset(8.0, 10.3, False, resets)
    assert not glitch.cut_by_reset(11.0, 12.0, True, resets)
    assert not glitch.cut_by_reset(8.0, 21.0, True, resets)
    assert not glitch.cut_by_reset(21.0, 22.0, True, resets)


def assert_clock_fault(columns, words):
    faults = []
    assert glitch.figures(columns, faults)["min_pulse_pct"] == 0
    assert any(words in fault for fault in faults), faults


def test_spine_dead_after_the_switch_back_fails():
    assert_clock_fault(scenario(drop=lambda start: start > 300 * NS), "no reference clock")


def test_spine_dead_in_the_ring_span_fails():
    assert_clock_fault(scenario(drop=lambda start: 120 * NS < start < 180 * NS), "ring clock")


def test_spine_at_half_the_ring_rate_fails():
    def every_other(start):
        return 120 * NS < start < 180 * NS and round((start - PATH_DELAY) / NS - 0.25) % 2 == 1
    assert_clock_fault(scenario(drop=every_other), "is 2.00 of the ring clock")


def test_spine_with_the_reference_while_the_ring_is_selected_fails():
    # reference pulses from 150 to 250 ns in place of the ring
    columns = scenario(ring_spans=((70 * NS, 150 * NS), (250 * NS, 302 * NS)),
                       bypass_spans=((0, 60 * NS), (150 * NS, 250 * NS), (335 * NS, STOP)))
    assert_clock_fault(columns, "ring clock")


def test_spine_dead_after_the_first_reset_fails():
    assert_clock_fault(scenario(drop=lambda start: start < 40 * NS), "no reference clock")


def test_reference_lost_on_bypass_is_left_out():
    faults = []
    values = glitch.figures(scenario(ref_lost=((350 * NS, 390 * NS),)), faults)
    assert faults == []
    assert values["min_pulse_pct"] == pytest.approx(48, abs=0.2)


def test_spine_dead_after_the_reference_returns_fails():
    columns = scenario(ref_lost=((350 * NS, 390 * NS),), drop=lambda start: start > 390 * NS)
    assert_clock_fault(columns, "reference clock")


def short_bypass(drop=lambda start: False):
    """Back to bypass at 232 ns, reference lost from 275 to 323 ns, ring again at 344 ns."""
    return scenario(sel_pulses=((40 * NS, 232 * NS), (344 * NS, STOP + NS)),
                    ring_spans=((70 * NS, 234 * NS), (366 * NS, STOP + NS)),
                    bypass_spans=((0, 60 * NS), (240 * NS, 350 * NS)), ref_lost=((260 * NS, 330 * NS),), drop=drop)


def test_reference_returning_shortly_before_the_ring_passes():
    faults = []
    glitch.figures(short_bypass(), faults)
    assert faults == []


def test_spine_without_the_returning_reference_fails():
    assert_clock_fault(short_bypass(drop=lambda start: 335 * NS < start < 345 * NS), "no spine pulse")


def test_spine_dead_in_the_ring_span_prints_a_zero(tmp_path, monkeypatch, capsys):
    write(tmp_path / glitch.WAVES, scenario(drop=lambda start: start > 300 * NS))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert glitch.main() == 0
    output = capsys.readouterr()
    assert "min_pulse_pct = 0\n" in output.out
    assert "no reference clock" in output.err


def test_ring_period_follows_a_band_change():
    # after the band edge the ring runs at 1.25 ns, and a 0.5 ns high pulse is 40% of it
    values = glitch.figures(scenario(duty_before=0.5, duty_after=0.4, period_after=1.25 * NS))
    assert values["min_pulse_pct"] == pytest.approx(40, abs=0.3)


@pytest.mark.parametrize("before, after", [(0.45, 0.55), (0.55, 0.45)])
def test_duty_extremes_in_either_order(before, after):
    values = glitch.figures(scenario(duty_before=before, duty_after=after))
    assert values["duty_pct_min"] == pytest.approx(45, abs=0.2)
    assert values["duty_pct_max"] == pytest.approx(55, abs=0.2)


@pytest.mark.parametrize("spans, expected", [
    (((40 * NS, 300 * NS), (345 * NS, 400 * NS)), 30.55),
    (((40 * NS, 300 * NS), (310 * NS, 400 * NS)), 35.55),
])
def test_switch_time_is_the_slower_of_two(spans, expected):
    # ring on the spine from 70 ns and again from 345.5 ns
    columns = scenario(sel_pulses=spans, ring_spans=((70 * NS, 302 * NS), (345.5 * NS, STOP)),
                       bypass_spans=((0, 60 * NS),))
    assert glitch.figures(columns)["switch_ns"] == pytest.approx(expected, abs=0.05)


def test_path_delay_and_period_lookup():
    clock = np.array([0.0, 1.0, 2.0, 3.5])
    assert glitch.path_delay(clock, np.array([0.3, 1.3, 2.3])) == pytest.approx(0.3)
    assert glitch.period_at(clock, 2.7) == pytest.approx(1.5)
    assert glitch.period_at(clock, 0.5) == pytest.approx(1.0)
    assert np.isnan(glitch.period_at(clock, 4.0))


def test_spine_without_edges_fails():
    with pytest.raises(wave.WaveError):
        glitch.figures(scenario(spine_level=0.0))


def test_missing_column_fails():
    columns = scenario()
    del columns["i(vpath)"]
    with pytest.raises(wave.WaveError):
        glitch.figures(columns)


def write(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path, table, header=" ".join(names), comments="")


def test_main_prints_each_figure_once(tmp_path, monkeypatch, capsys):
    write(tmp_path / glitch.WAVES, scenario())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert glitch.main() == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split("=")[0].strip() for line in lines]
    assert sorted(names) == sorted(["min_pulse_pct", "duty_pct_min", "duty_pct_max", "switch_ns", "power_mw"])


def test_main_fails_without_the_file(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert glitch.main() != 0


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch):
    (tmp_path / glitch.WAVES).write_text("time v(ck)\n0 0\n1e-9 zero\n2e-9 1.2\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert glitch.main() != 0
