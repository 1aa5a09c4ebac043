"""Short tests of the sequencer's reference model, sampler model and runner."""

from run_seq_bench import count_failures
from seq_loop import Sampler, charge_sign, expected_dump_signs, half_period_s
from seq_model import HALVES, SequencerModel, sign


def running_model(zero_test=0, oe=0):
    """Model after reset, with the start sequence done and the hold released."""
    model = SequencerModel()
    for _ in range(40):
        model.clock(1, 1, oe, zero_test)
    assert model.rst_int == 0 and model.hold == 0
    return model


def step(model, zero_test=0, oe=0):
    """One event followed by two clocks, as in a slow loop."""
    model.event()
    outputs = model.outputs()
    model.clock(1, 1, oe, zero_test)
    model.clock(1, 1, oe, zero_test)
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
