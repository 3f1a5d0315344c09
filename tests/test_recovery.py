import pytest

from deck_case import failing, passing

OUTPUTS = ("rec_tripped", "rec_high_in_reset", "rec_never_cleared", "rec_retrip", "rec_low_after",
           "rec_armed", "rec_done_held", "rec_event_ok", "rec_event_low", "rec_reset_us", "rec_high_us", "rec_release")

# the edges take 1 ns and the include reads sampled points, so a time lands within 1 ns of its edge
TOLERANCE = {"rec_reset_us": 1e-3, "rec_high_us": 1e-3, "rec_release": 1e-9}

# burst 5 us, rearm 20 us, end 50 us; times in us, release in seconds
CLEAN = {
    "rec_tripped": 1, "rec_high_in_reset": 1, "rec_never_cleared": 0, "rec_retrip": 0,
    "rec_low_after": 0, "rec_armed": 1, "rec_done_held": 1, "rec_event_ok": 1, "rec_event_low": 1,
    "rec_reset_us": 11.3, "rec_high_us": 3.7, "rec_release": 34.301e-6,
}
EXPECTED = {
    "recovery_clean": CLEAN,
    "recovery_retrip": {
        **CLEAN, "rec_retrip": 1, "rec_low_after": 1, "rec_armed": 0,
        "rec_reset_us": 8.6, "rec_high_us": 1.9, "rec_release": 31.601e-6,
    },
    "recovery_drop_late": {
        **CLEAN, "rec_low_after": 1,
        "rec_reset_us": 8.4, "rec_high_us": 5.15, "rec_release": 30.401e-6,
    },
    "recovery_drop_near": {**CLEAN, "rec_low_after": 1, "rec_armed": 0},
    # a flag that never rose has no later drop
    "recovery_never_cleared": {
        **CLEAN, "rec_high_in_reset": 0, "rec_never_cleared": 1, "rec_low_after": 0,
        "rec_armed": 0, "rec_high_us": -1,
    },
    "recovery_done_gap": {**CLEAN, "rec_done_held": 0},
    "recovery_done_ring": CLEAN,
    "recovery_event_stuck": {**CLEAN, "rec_event_ok": 0, "rec_event_low": 0},
    "recovery_event_early": {**CLEAN, "rec_event_ok": 0},
    "recovery_armed_invalid": {**CLEAN, "rec_armed": 0},
    "recovery_not_tripped": {
        **CLEAN, "rec_tripped": 0, "rec_event_ok": 0, "rec_event_low": 0, "rec_high_us": 0,
    },
}

FAILING = [
    "recovery_order",
    "recovery_no_reset",
    "recovery_reset_open",
    "recovery_missing_node",
]


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(name, tmp_path):
    found, output = passing(name, tmp_path)
    for vector in OUTPUTS:
        assert vector in found, f"{vector} not printed\n{output}"
        tolerance = TOLERANCE.get(vector, 1e-12)
        assert found[vector] == pytest.approx([EXPECTED[name][vector]], rel=0, abs=tolerance), vector


@pytest.mark.parametrize("name", FAILING)
def test_bad_input_fails(name, tmp_path):
    failing(name, tmp_path, "error: recovery.inc", "rec_tripped")
