import pytest

from deck_case import failing, passing


# event_high at each asked time, in the deck's order
EXPECTED = {
    # 0.5u 0.8u 1.2u 2.0u 2.8u, and 10u past the end
    "event_levels": [1, 1, 0, 0, 1, 1],
    # 0.4u 1.5u 1.75u 1.95u
    "event_rails": [1, 1, 0, 0],
}

FAILING = ["event_early", "event_start", "event_missing_node"]


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_known_answer(name, tmp_path):
    found, output = passing(name, tmp_path)
    assert "event_high" in found, f"event_high not printed\n{output}"
    assert found["event_high"] == EXPECTED[name]


@pytest.mark.parametrize("name", FAILING)
def test_bad_input_fails(name, tmp_path):
    failing(name, tmp_path, "error: event.inc", "event_high")
