"""Short tests of the sequencer's reference model, sampler model and runner."""

from run_seq_bench import count_failures
from seq_loop import Sampler, charge_sign, expected_dump_signs, half_period_s
from seq_model import HALVES, SEL_CODE, UNITS, SequencerModel, sel_code, sign


def running_model(zero_test=0, oe=0, dem=0):
    """Model after reset, with the start sequence done and the hold released."""
    model = SequencerModel()
    for _ in range(40):
        model.clock(1, 1, oe, zero_test, dem)
    assert model.rst_int == 0 and model.hold == 0
    return model


def step(model, zero_test=0, oe=0, dem=0):
    """One event followed by two clocks, as in a slow loop."""
    model.event()
    outputs = model.outputs()
    model.clock(1, 1, oe, zero_test, dem)
    model.clock(1, 1, oe, zero_test, dem)
    return outputs


def test_chop_order_per_group():
    assert "".join(sign(subcycle) for subcycle in range(12)) == "+--+" * 3


def test_chop1_takes_next_sign_in_t2():
    model = running_model()
    for _ in range(2 * HALVES):
        outputs = step(model)
        subcycle = model.subcycle
        if model.ph == 1:
            expected = sign((subcycle + 1) % 12) == "-"
        else:
            expected = sign(subcycle) == "-"
        assert outputs["chop1"] == str(int(expected))


def test_group_codes_of_both_frame_types():
    model = running_model(zero_test=1)
    codes = []
    for _ in range(HALVES):
        codes.append(step(model, zero_test=1)["grp"])
    # The hold took a test frame, so the zero group runs at halves 8 to 15
    assert codes[7:15] == ["11"] * 8
    assert codes[15:23] == ["10"] * 8


def test_park_covers_the_last_two_offset_subcycles_of_a_test_frame():
    for zero_test, expected in ((1, list(range(4, 8))), (0, [])):
        model = running_model(zero_test=zero_test)
        assert model.outputs()["park"] == "0"
        parked = []
        for _ in range(2 * HALVES):
            if step(model, zero_test=zero_test)["park"] == "1":
                parked.append(model.half)
        # Two frames, so each parked half appears twice
        assert sorted(set(parked)) == expected
        assert len(parked) == 2 * len(expected)


def test_sampler_signs_follow_the_subcycles():
    for zero_test in (0, 1):
        model = running_model(zero_test=zero_test)
        sampler = Sampler()
        sampler.apply({**model.outputs(), "rst_int": "1"})
        sampler.apply(model.outputs())
        for _ in range(2 * HALVES):
            dumps = sampler.apply(step(model, zero_test=zero_test))
            expected = expected_dump_signs(model.ph, model.group, model.subcycle_sign,
                                           model.outputs()["park"] == "1")
            actual = {name: charge_sign(dumps.get(name, 0.0)) for name in expected}
            assert actual == expected
            assert half_period_s(dumps, model.outputs()["chop"]) is not None


def test_coff1_without_chop1_loses_its_dump():
    sampler = Sampler()
    base = {"grp": "00", "park": "0", "rst_int": "0"}
    sampler.apply({**base, "ph": "1", "chop": "0", "chop1": "0"})
    dumps = sampler.apply({**base, "ph": "0", "chop": "1", "chop1": "1"})
    assert charge_sign(dumps["coff1"]) == "0"


def test_conversion_of_32_frames_toggles_97_times():
    model = running_model()
    while model.half != HALVES - 4:
        step(model)
    toggles = 0
    level = model.tout

    # Frame starts fall at events 3, 27 and so on; oe drops in the 32nd frame
    for index in range(34 * HALVES):
        oe = 1 if index < 3 + 31 * HALVES + 12 else 0
        step(model, oe=oe)
        if model.tout != level:
            toggles += 1
            level = model.tout
    assert toggles == 97


def first_frame_toggles(model, oe):
    """Halves whose entering event toggled tout, up to the first frame rise."""
    halves = []
    level = model.tout
    for _ in range(2 * HALVES):
        outputs = step(model, oe=oe)
        if model.tout != level:
            halves.append(model.half)
            level = model.tout
        if outputs["frame"] == "1":
            return halves
    raise AssertionError("frame never rose")


def test_first_frame_with_oe_toggles_at_its_later_groups():
    for zero_test in (0, 1):
        model = running_model(zero_test=zero_test, oe=1)
        assert model.output_on == 1 and model.outputs()["frame"] == "0"
        assert first_frame_toggles(model, oe=1) == [8, 16, 0]


def test_first_frame_without_oe_stays_silent():
    model = running_model(oe=0)
    assert first_frame_toggles(model, oe=1) == [0]


def test_watchdog_restart_loads_oe_again():
    for oe in (0, 1):
        model = running_model(oe=1)
        while model.half != 10:
            step(model, oe=1)

        # Stall the loop until the watchdog has restarted it
        level = model.tout
        for _ in range(80):
            model.clock(1, 1, oe, 0)
        assert model.hold == 0 and model.half == 0
        assert model.tout == level
        assert first_frame_toggles(model, oe=1) == ([8, 16, 0] if oe else [0])


def test_unfinished_case_counts_as_failure():
    records = [{"case": "first", "misses": 2}]
    failures, unfinished = count_failures(records, ("first", "second"))
    assert failures == 3
    assert unfinished == ["second"]


def frame_units(model, frames, dem=1):
    """Unit on e1 in this frame and the frames that follow, read from sel after each frame's half 1.

    At half 0 sel still holds the unit of the frame before, or the hold's unit 0.
    """
    units = [] if model.half == 0 else [model.outputs()["sel"]]
    while len(units) < frames:
        outputs = step(model, dem=dem)
        if model.half == 1:
            units.append(outputs["sel"])
    return [UNITS - 1 - code.index("0") for code in units]


def test_sel_codes_put_one_unit_on_e1():
    assert sel_code(0) == SEL_CODE == "111111110"
    assert sel_code(3) == "111110111"
    assert sel_code(8) == "011111111"


def test_dem_steps_through_every_unit_and_wraps():
    model = running_model(dem=1)
    assert frame_units(model, 20) == [frame % UNITS for frame in range(20)]


def test_dem_low_keeps_unit_0():
    model = running_model(dem=0)
    assert frame_units(model, 12, dem=0) == [0] * 12


def test_unit_moves_at_the_event_after_the_frame_start():
    model = running_model(dem=1)
    frame_units(model, 3)
    assert model.half == 1
    units = {}
    for _ in range(HALVES):
        outputs = step(model, dem=1)
        units[model.half] = UNITS - 1 - outputs["sel"].index("0")
    assert units[1] == 3
    assert all(units[half] == 2 for half in range(HALVES) if half != 1)


def test_dem_is_taken_at_the_next_frame_start():
    model = running_model(dem=0)
    while model.half != 10:
        step(model)

    # Raise dem in the middle of a frame, then lower it in the middle of the third
    seen = []
    for index in range(3 * HALVES):
        outputs = step(model, dem=1 if index < 2 * HALVES else 0)
        if model.half in (0, 1):
            seen.append((model.half, UNITS - 1 - outputs["sel"].index("0")))
    assert seen == [(0, 0), (1, 1), (0, 1), (1, 2), (0, 2), (1, 0)]


def test_dem_raised_in_the_last_half_is_taken_at_the_frame_start():
    model = running_model(dem=0)
    while model.half != 23:
        step(model)

    # Two clocks with dem high before the event that starts the frame
    model.clock(1, 1, 0, 0, 1)
    model.clock(1, 1, 0, 0, 1)
    assert frame_units(model, 3, dem=1) == [0, 1, 2]


def test_watchdog_restart_puts_unit_0_back():
    model = running_model(dem=1)
    assert frame_units(model, 5) == [0, 1, 2, 3, 4]

    # Stall the loop until the watchdog has restarted it
    for _ in range(80):
        model.clock(1, 1, 0, 0, 1)
    assert model.hold == 0 and model.half == 0
    assert frame_units(model, 3) == [0, 1, 2]
